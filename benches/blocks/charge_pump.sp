charge_pump currents, matching, code linearity, pulse charge, leakage and power
.include ../../build/header/tt.spice
.include ../../build/xschem/charge_pump.spice

* supplies and bias current
vsupply vdd 0 'vdd'
vground vss 0 0
iiref vdd iref 10u

* static controls through a source resistance
vtrim4 trim4_source 0 'vdd'
vtrim3 trim3_source 0 0
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
vboost boost_source 0 0
venable enable_source 0 'vdd'
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
rboost boost_source boost 1k
renable enable_source enable 1k

* pulse drivers with 50 ps edges through 200 ohm
* UP alone at 2 ns, DN alone at 22 ns and pairs at 42, 62 and 82 ns, each 400 ps at half swing
.param edge=50p width=350p
vup up_source 0 dc 0 pwl(0 0 2n 0 '2n+edge' 'vdd' '2n+edge+width' 'vdd' '2n+2*edge+width' 0
+ 42n 0 '42n+edge' 'vdd' '42n+edge+width' 'vdd' '42n+2*edge+width' 0 62n 0 '62n+edge' 'vdd' '62n+edge+width' 'vdd' '62n+2*edge+width' 0
+ 82n 0 '82n+edge' 'vdd' '82n+edge+width' 'vdd' '82n+2*edge+width' 0)
vupb upb_source 0 dc 'vdd' pwl(0 'vdd' 2n 'vdd' '2n+edge' 0 '2n+edge+width' 0 '2n+2*edge+width' 'vdd'
+ 42n 'vdd' '42n+edge' 0 '42n+edge+width' 0 '42n+2*edge+width' 'vdd' 62n 'vdd' '62n+edge' 0 '62n+edge+width' 0 '62n+2*edge+width' 'vdd'
+ 82n 'vdd' '82n+edge' 0 '82n+edge+width' 0 '82n+2*edge+width' 'vdd')
vdn dn_source 0 dc 0 pwl(0 0 22n 0 '22n+edge' 'vdd' '22n+edge+width' 'vdd' '22n+2*edge+width' 0
+ 42n 0 '42n+edge' 'vdd' '42n+edge+width' 'vdd' '42n+2*edge+width' 0 62n 0 '62n+edge' 'vdd' '62n+edge+width' 'vdd' '62n+2*edge+width' 0
+ 82n 0 '82n+edge' 'vdd' '82n+edge+width' 'vdd' '82n+2*edge+width' 0)
vdnb dnb_source 0 dc 'vdd' pwl(0 'vdd' 22n 'vdd' '22n+edge' 0 '22n+edge+width' 0 '22n+2*edge+width' 'vdd'
+ 42n 'vdd' '42n+edge' 0 '42n+edge+width' 0 '42n+2*edge+width' 'vdd' 62n 'vdd' '62n+edge' 0 '62n+edge+width' 0 '62n+2*edge+width' 'vdd'
+ 82n 'vdd' '82n+edge' 0 '82n+edge+width' 0 '82n+2*edge+width' 'vdd')
rup up_source up 200
rupb upb_source upb 200
rdn dn_source dn 200
rdnb dnb_source dnb 200

* device under test
xpump vdd vss iref up upb dn dnb trim4 trim3 trim2 trim1 trim0 boost enable out charge_pump

* output forcing for the static tests
* The force resistor is 1 mohm for the static tests and 1 Tohm for the transient, where .ic sets the start.
vforce out_force 0 0.85
rforce out_force out 1e12

* loop filter load of kit devices
vmeter out filter 0
xc2 filter vss sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1
xr1 c1_top filter vss sky130_fd_pr__res_high_po W=1.41 L=61.05 mult=1
xc1a c1_top vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
xc1b c1_top vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
xc1c c1_top vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
xc1d c1_top vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
xc1e c1_top vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
xc1f c1_top vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
xc1g c1_top vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
xc1h c1_top vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
xc1i c1_top vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
xc1j c1_top vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
xc1k c1_top vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
xc1l c1_top vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
xc1m c1_top vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
xc1n c1_top vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
xc1o c1_top vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1
.ic v(out)=0.85 v(filter)=0.85 v(c1_top)=0.85

.options method=trap savecurrents=0
.control
set num_threads=1
set failed = 0
op
let supply = v(vdd)
set high = "$&supply"

* hold the output for the static tests
alter rforce 1e-3

* measure up and down currents at three outputs
foreach boostcode 0 1
  if $boostcode = 1
    alter vboost dc=$high
  end
  set worst = 0
  foreach vout 0.55 0.85 1.15
    alter vforce dc=$vout
    alter vup dc=$high
    alter vupb dc=0
    alter vdn dc=0
    alter vdnb dc=$high
    op
    let iup = vforce#branch * 1e6
    set iup = "$&iup"
    alter vup dc=0
    alter vupb dc=$high
    alter vdn dc=$high
    alter vdnb dc=0
    op
    let idn = -vforce#branch * 1e6
    set idn = "$&idn"
    let mismatch = 200 * ($iup - $idn) / ($iup + $idn)
    echo i_up_ua_boost{$boostcode}_out{$vout} = $iup
    echo i_dn_ua_boost{$boostcode}_out{$vout} = $idn
    echo mismatch_pct_boost{$boostcode}_out{$vout} = $&mismatch
    if abs(mismatch) > $worst
      let worstvalue = abs(mismatch)
      set worst = "$&worstvalue"
    end
  end
  echo mismatch_max_pct_boost{$boostcode} = $worst
end
alter vboost dc=0
alter vdn dc=0
alter vdnb dc=$high

* sweep trim codes 8 to 31 at 0.85 V
alter vforce dc=0.85
set worst = 0
set codevalue = 8
while $codevalue < 32
  let code = $codevalue
  let level4 = floor(code / 16) * $high
  let level3 = (floor(code / 8) - 2 * floor(code / 16)) * $high
  let level2 = (floor(code / 4) - 2 * floor(code / 8)) * $high
  let level1 = (floor(code / 2) - 2 * floor(code / 4)) * $high
  let level0 = (code - 2 * floor(code / 2)) * $high
  alter vtrim4 dc=$&level4
  alter vtrim3 dc=$&level3
  alter vtrim2 dc=$&level2
  alter vtrim1 dc=$&level1
  alter vtrim0 dc=$&level0
  alter vup dc=$high
  alter vupb dc=0
  alter vdn dc=0
  alter vdnb dc=$high
  op
  let iup = vforce#branch * 1e6
  set iup = "$&iup"
  alter vup dc=0
  alter vupb dc=$high
  alter vdn dc=$high
  alter vdnb dc=0
  op
  let idn = -vforce#branch * 1e6
  set idn = "$&idn"
  let ideal = $codevalue * 2
  let error_up = 100 * ($iup / ideal - 1)
  let error_dn = 100 * ($idn / ideal - 1)
  if $codevalue = 8 | $codevalue = 16 | $codevalue = 24 | $codevalue = 31
    echo i_up_ua_code{$codevalue} = $iup
    echo i_dn_ua_code{$codevalue} = $idn
  end
  if abs(error_up) > $worst
    let worstvalue = abs(error_up)
    set worst = "$&worstvalue"
  end
  if abs(error_dn) > $worst
    let worstvalue = abs(error_dn)
    set worst = "$&worstvalue"
  end
  let next = $codevalue + 1
  set codevalue = "$&next"
end
echo linearity_max_pct = $worst
alter vdn dc=0
alter vdnb dc=$high

* restore code 16
alter vtrim4 dc=$high
alter vtrim3 dc=0
alter vtrim2 dc=0
alter vtrim1 dc=0
alter vtrim0 dc=0

* measure leakage with both switches off
alter vup dc=0
alter vupb dc=$high
set worst = 0
foreach vout 0.55 0.85 1.15
  alter vforce dc=$vout
  op
  let leak = vforce#branch * 1e9
  echo leakage_na_out{$vout} = $&leak
  if abs(leak) > $worst
    let worstvalue = abs(leak)
    set worst = "$&worstvalue"
  end
end
echo leakage_max_na = $worst

* measure static power at 0.85 V
alter vforce dc=0.85
op
let power = -vsupply#branch * $high * 1e6
echo power_uw = $&power

* release the output for the pulse tests
alter rforce 1e12

* measure pulse charge, normal and boosted
foreach boostcode 0 1
  if $boostcode = 1
    alter vboost dc=$high
  end
  tran 2p 102n 0 2p
  let q_up = -1e30
  let q_dn = -1e30
  let q_pair = -1e30
  let q_last = -1e30
  let p_avg = -1e30
  meas tran q_up integ i(vmeter) from=1n to=21n
  meas tran q_dn integ i(vmeter) from=21n to=41n
  meas tran q_pair integ i(vmeter) from=41n to=61n
  meas tran q_last integ i(vmeter) from=81n to=101n
  meas tran p_avg avg i(vsupply) from=1n to=101n
  if q_up < -1e29 | q_dn < -1e29 | q_pair < -1e29 | q_last < -1e29 | p_avg < -1e29
    echo error: pulse charge measure failed
    set failed = 1
  end
  let q_up_fc = q_up * 1e15
  let q_dn_fc = -q_dn * 1e15
  let q_imbalance_fc = q_pair * 1e15
  let q_imbalance_last_fc = q_last * 1e15
  let power_pulsing_uw = -p_avg * $high * 1e6
  echo q_up_fc_boost{$boostcode} = $&q_up_fc
  echo q_dn_fc_boost{$boostcode} = $&q_dn_fc
  echo q_imbalance_fc_boost{$boostcode} = $&q_imbalance_fc
  echo q_imbalance_last_fc_boost{$boostcode} = $&q_imbalance_last_fc
  echo power_pulsing_uw_boost{$boostcode} = $&power_pulsing_uw
end

if $failed = 1
  quit 1
end
quit 0
.endc
.end
