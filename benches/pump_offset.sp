Charge pump phase offset from aligned pulse pairs
.include ../build/xschem/loop_filter.spice

* Supply
vsupply vdd 0 {vdd}

* iref through five kit resistors of R1's size from the supply, about 10 uA, so code 16 gives about 20 uA
xriref_0 vdd iref_1 0 sky130_fd_pr__res_high_po W=1.41 L=59.58 mult=1
xriref_1 iref_1 iref_2 0 sky130_fd_pr__res_high_po W=1.41 L=59.58 mult=1
xriref_2 iref_2 iref_3 0 sky130_fd_pr__res_high_po W=1.41 L=59.58 mult=1
xriref_3 iref_3 iref_4 0 sky130_fd_pr__res_high_po W=1.41 L=59.58 mult=1
xriref_4 iref_4 iref 0 sky130_fd_pr__res_high_po W=1.41 L=59.58 mult=1

* Static controls at trim 16, boost off, through 1 kohm
vhigh high 0 {vdd}
rtrim4 high trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
rboost 0 boost 1k
renable high enable 1k

* Aligned 400 ps pulses every 20 ns, 50 ps edges through 200 ohm
vup up_source 0 dc 0 pulse(0 {vdd} 2n 50p 50p 350p 20n)
vupb upb_source 0 dc {vdd} pulse({vdd} 0 2n 50p 50p 350p 20n)
vdn dn_source 0 dc 0 pulse(0 {vdd} 2n 50p 50p 350p 20n)
vdnb dnb_source 0 dc {vdd} pulse({vdd} 0 2n 50p 50p 350p 20n)
rup up_source up 200
rupb upb_source upb 200
rdn dn_source dn 200
rdnb dnb_source dnb 200

* Device under test
xpump vdd 0 iref up upb dn dnb trim4 trim3 trim2 trim1 trim0 boost enable pump_out charge_pump

* Loop filter cell with its presets off, taps parked at vss
vmeter pump_out vctrl 0
xfilter vdd 0 vctrl boost 0 0 0 0 0 0 loop_filter

* Hold vctrl through 1 Mohm, slow against one period
vforce force 0 0.85
rforce force vctrl 1e6

* Gear, because trap rings on the switching edges and moves the integrated charge by tenths of a fC
.options method=gear
.control
set num_threads=1
set failed = 0
set worst = 0
op
let supply = v(vdd)
set high = "$&supply"

* sweep vctrl over its window
foreach level 0.6 0.725 0.85 0.975 1.1
  alter vforce dc=$level

  * measure the pump current with out held
  alter rforce 1e-3
  alter vup dc=$high
  alter vupb dc=0
  op
  let iup = vforce#branch
  set iup = "$&iup"
  alter vup dc=0
  alter vupb dc=$high
  alter vdn dc=$high
  alter vdnb dc=0
  op
  let idn = -vforce#branch
  set idn = "$&idn"
  alter vdn dc=0
  alter vdnb dc=$high
  alter rforce 1e6

  * integrate the third period of aligned pairs
  tran 5p 62n 0 5p
  let charge = -1e30
  meas tran charge integ i(vmeter) from=41n to=61n
  if charge < -1e29
    echo error: charge measure failed at vctrl $level V
    set failed = 1
  end
  let icp = ($iup + $idn) / 2
  let offset_ps = abs(charge) / icp * 1e12
  let charge_fc = charge * 1e15
  let icp_ua = icp * 1e6
  echo vctrl $level V: net charge $&charge_fc fC, pump current $&icp_ua uA, offset $&offset_ps ps
  if offset_ps > $worst
    set worst = "$&offset_ps"
  end
end

* report the worst magnitude once
echo spe_ps = $worst
if $failed = 1
  quit 1
end
quit 0
.endc
.end
