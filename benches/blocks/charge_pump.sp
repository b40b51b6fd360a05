charge_pump currents, matching, code linearity, pulse charge, boosted pulse pairs, leakage and power
.include ../../build/header/tt.spice
.include ../../build/xschem/charge_pump.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/loop_filter.spice

* supplies, the pump on its own
vsupply vdd 0 'vdd'
vpump vdd_pump 0 'vdd'
vground vss 0 0

* bias cell for iref and the filter taps, ibias into a diode load
venable_bias enable_bias_source 0 'vdd'
renable_bias enable_bias_source enable_bias 1k
xbias vdd vss enable_bias ibias iref_bias vlow vmid vhigh bias
viref iref_bias iref 0
xibias_load ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* copy of the bias cell's Rreference for the iref check
vrref rref 0 1
xrref_0 rref rref_1 vss sky130_fd_pr__res_high_po W=1.41 L=59.58 mult=1
xrref_1 rref_1 rref_2 vss sky130_fd_pr__res_high_po W=1.41 L=59.58 mult=1
xrref_2 rref_2 vss vss sky130_fd_pr__res_high_po W=1.41 L=59.58 mult=1

* static controls through a source resistance
vtrim4 trim4_source 0 'vdd'
vtrim3 trim3_source 0 0
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
vboost boost_source 0 dc 0 pwl(0 0 101n 0 '101n+e' 'vdd')
venable enable_source 0 'vdd'
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
rboost boost_source boost 1k
renable enable_source enable 1k

* pulse drivers with 50 ps edges through 200 ohm, one cycle every 20 ns from 2 ns
* Normal: UP alone, DN alone and three aligned pairs in cycles 0 to 4.
* Boost rises at 101 ns, and cycles 5 and 6 are left empty for its bias lines.
* Boosted: UP alone, DN alone and three aligned pairs in cycles 7 to 11.
* Boosted pairs in cycles 12 to 19 with UP leading by 0.5, 1, 2 and 4 ns, each followed by DN leading as much.
* The lagging pulse is 400 ps wide at half swing and both fall together, as after the detector's reset.
.param e=50p w=350p
vup up_source 0 dc 0 pwl(0 0
+ 2n 0 '2n+e' 'vdd' '2n+e+w' 'vdd' '2n+2*e+w' 0
+ 42n 0 '42n+e' 'vdd' '42n+e+w' 'vdd' '42n+2*e+w' 0
+ 62n 0 '62n+e' 'vdd' '62n+e+w' 'vdd' '62n+2*e+w' 0
+ 82n 0 '82n+e' 'vdd' '82n+e+w' 'vdd' '82n+2*e+w' 0
+ 142n 0 '142n+e' 'vdd' '142n+e+w' 'vdd' '142n+2*e+w' 0
+ 182n 0 '182n+e' 'vdd' '182n+e+w' 'vdd' '182n+2*e+w' 0
+ 202n 0 '202n+e' 'vdd' '202n+e+w' 'vdd' '202n+2*e+w' 0
+ 222n 0 '222n+e' 'vdd' '222n+e+w' 'vdd' '222n+2*e+w' 0
+ 242n 0 '242n+e' 'vdd' '242.5n+e+w' 'vdd' '242.5n+2*e+w' 0
+ 262.5n 0 '262.5n+e' 'vdd' '262.5n+e+w' 'vdd' '262.5n+2*e+w' 0
+ 282n 0 '282n+e' 'vdd' '283n+e+w' 'vdd' '283n+2*e+w' 0
+ 303n 0 '303n+e' 'vdd' '303n+e+w' 'vdd' '303n+2*e+w' 0
+ 322n 0 '322n+e' 'vdd' '324n+e+w' 'vdd' '324n+2*e+w' 0
+ 344n 0 '344n+e' 'vdd' '344n+e+w' 'vdd' '344n+2*e+w' 0
+ 362n 0 '362n+e' 'vdd' '366n+e+w' 'vdd' '366n+2*e+w' 0
+ 386n 0 '386n+e' 'vdd' '386n+e+w' 'vdd' '386n+2*e+w' 0)
vupb upb_source 0 dc 'vdd' pwl(0 'vdd'
+ 2n 'vdd' '2n+e' 0 '2n+e+w' 0 '2n+2*e+w' 'vdd'
+ 42n 'vdd' '42n+e' 0 '42n+e+w' 0 '42n+2*e+w' 'vdd'
+ 62n 'vdd' '62n+e' 0 '62n+e+w' 0 '62n+2*e+w' 'vdd'
+ 82n 'vdd' '82n+e' 0 '82n+e+w' 0 '82n+2*e+w' 'vdd'
+ 142n 'vdd' '142n+e' 0 '142n+e+w' 0 '142n+2*e+w' 'vdd'
+ 182n 'vdd' '182n+e' 0 '182n+e+w' 0 '182n+2*e+w' 'vdd'
+ 202n 'vdd' '202n+e' 0 '202n+e+w' 0 '202n+2*e+w' 'vdd'
+ 222n 'vdd' '222n+e' 0 '222n+e+w' 0 '222n+2*e+w' 'vdd'
+ 242n 'vdd' '242n+e' 0 '242.5n+e+w' 0 '242.5n+2*e+w' 'vdd'
+ 262.5n 'vdd' '262.5n+e' 0 '262.5n+e+w' 0 '262.5n+2*e+w' 'vdd'
+ 282n 'vdd' '282n+e' 0 '283n+e+w' 0 '283n+2*e+w' 'vdd'
+ 303n 'vdd' '303n+e' 0 '303n+e+w' 0 '303n+2*e+w' 'vdd'
+ 322n 'vdd' '322n+e' 0 '324n+e+w' 0 '324n+2*e+w' 'vdd'
+ 344n 'vdd' '344n+e' 0 '344n+e+w' 0 '344n+2*e+w' 'vdd'
+ 362n 'vdd' '362n+e' 0 '366n+e+w' 0 '366n+2*e+w' 'vdd'
+ 386n 'vdd' '386n+e' 0 '386n+e+w' 0 '386n+2*e+w' 'vdd')
vdn dn_source 0 dc 0 pwl(0 0
+ 22n 0 '22n+e' 'vdd' '22n+e+w' 'vdd' '22n+2*e+w' 0
+ 42n 0 '42n+e' 'vdd' '42n+e+w' 'vdd' '42n+2*e+w' 0
+ 62n 0 '62n+e' 'vdd' '62n+e+w' 'vdd' '62n+2*e+w' 0
+ 82n 0 '82n+e' 'vdd' '82n+e+w' 'vdd' '82n+2*e+w' 0
+ 162n 0 '162n+e' 'vdd' '162n+e+w' 'vdd' '162n+2*e+w' 0
+ 182n 0 '182n+e' 'vdd' '182n+e+w' 'vdd' '182n+2*e+w' 0
+ 202n 0 '202n+e' 'vdd' '202n+e+w' 'vdd' '202n+2*e+w' 0
+ 222n 0 '222n+e' 'vdd' '222n+e+w' 'vdd' '222n+2*e+w' 0
+ 242.5n 0 '242.5n+e' 'vdd' '242.5n+e+w' 'vdd' '242.5n+2*e+w' 0
+ 262n 0 '262n+e' 'vdd' '262.5n+e+w' 'vdd' '262.5n+2*e+w' 0
+ 283n 0 '283n+e' 'vdd' '283n+e+w' 'vdd' '283n+2*e+w' 0
+ 302n 0 '302n+e' 'vdd' '303n+e+w' 'vdd' '303n+2*e+w' 0
+ 324n 0 '324n+e' 'vdd' '324n+e+w' 'vdd' '324n+2*e+w' 0
+ 342n 0 '342n+e' 'vdd' '344n+e+w' 'vdd' '344n+2*e+w' 0
+ 366n 0 '366n+e' 'vdd' '366n+e+w' 'vdd' '366n+2*e+w' 0
+ 382n 0 '382n+e' 'vdd' '386n+e+w' 'vdd' '386n+2*e+w' 0)
vdnb dnb_source 0 dc 'vdd' pwl(0 'vdd'
+ 22n 'vdd' '22n+e' 0 '22n+e+w' 0 '22n+2*e+w' 'vdd'
+ 42n 'vdd' '42n+e' 0 '42n+e+w' 0 '42n+2*e+w' 'vdd'
+ 62n 'vdd' '62n+e' 0 '62n+e+w' 0 '62n+2*e+w' 'vdd'
+ 82n 'vdd' '82n+e' 0 '82n+e+w' 0 '82n+2*e+w' 'vdd'
+ 162n 'vdd' '162n+e' 0 '162n+e+w' 0 '162n+2*e+w' 'vdd'
+ 182n 'vdd' '182n+e' 0 '182n+e+w' 0 '182n+2*e+w' 'vdd'
+ 202n 'vdd' '202n+e' 0 '202n+e+w' 0 '202n+2*e+w' 'vdd'
+ 222n 'vdd' '222n+e' 0 '222n+e+w' 0 '222n+2*e+w' 'vdd'
+ 242.5n 'vdd' '242.5n+e' 0 '242.5n+e+w' 0 '242.5n+2*e+w' 'vdd'
+ 262n 'vdd' '262n+e' 0 '262.5n+e+w' 0 '262.5n+2*e+w' 'vdd'
+ 283n 'vdd' '283n+e' 0 '283n+e+w' 0 '283n+2*e+w' 'vdd'
+ 302n 'vdd' '302n+e' 0 '303n+e+w' 0 '303n+2*e+w' 'vdd'
+ 324n 'vdd' '324n+e' 0 '324n+e+w' 0 '324n+2*e+w' 'vdd'
+ 342n 'vdd' '342n+e' 0 '344n+e+w' 0 '344n+2*e+w' 'vdd'
+ 366n 'vdd' '366n+e' 0 '366n+e+w' 0 '366n+2*e+w' 'vdd'
+ 382n 'vdd' '382n+e' 0 '386n+e+w' 0 '386n+2*e+w' 'vdd')
rup up_source up 200
rupb upb_source upb 200
rdn dn_source dn 200
rdnb dnb_source dnb 200

* device under test
xpump vdd_pump vss iref up upb dn dnb trim4 trim3 trim2 trim1 trim0 boost enable out charge_pump

* output forcing for the static tests
* The force resistor is 1 mohm for the static tests and 1 Tohm for the transient, where .ic sets the start.
vforce out_force 0 0.85
rforce out_force out 1e12

* loop filter cell as the load, its presets off
vmeter out vctrl 0
xfilter vdd vss vctrl boost vss vss vss vlow vmid vhigh loop_filter
.ic v(out)=0.85 v(vctrl)=0.85 v(xfilter.plate)=0.85

.options method=trap savecurrents=0
.control
set num_threads=1
set failed = 0
echo "charge_pump: operating point"
op
let supply = v(vdd)
set high = "$&supply"

* check iref against the tap voltage over Rreference
let rref_ohm = -1 / i(vrref)
let iref_ua = i(viref) * 1e6
let iref_error_pct = 100 * (i(viref) * rref_ohm / v(xbias.tap) - 1)
echo iref_ua = $&iref_ua
set irefua = "$&iref_ua"
echo iref_error_pct = $&iref_error_pct

* hold the output for the static tests
alter rforce 1e-3

* measure up and down currents at three outputs
echo "charge_pump: currents against out"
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
alter vforce dc=0.85
alter vdn dc=0
alter vdnb dc=$high

* keep the boosted currents at 0.85 V for the expected pair charge
alter vboost dc=$high
alter vup dc=$high
alter vupb dc=0
op
let i_up_boosted = vforce#branch
set iupboost = "$&i_up_boosted"
alter vup dc=0
alter vupb dc=$high
alter vdn dc=$high
alter vdnb dc=0
op
let i_dn_boosted = -vforce#branch
set idnboost = "$&i_dn_boosted"

* turn enable off with both legs and boost on
echo "charge_pump: enable low"
alter venable dc=0
alter vup dc=$high
alter vupb dc=0
op
let i_off_na = vforce#branch * 1e9
echo i_disabled_na = $&i_off_na
alter venable dc=$high
alter vboost dc=0
alter vup dc=0
alter vupb dc=$high
alter vdn dc=0
alter vdnb dc=$high

* sweep trim codes 8 to 31 at 0.85 V against units of iref / 5
echo "charge_pump: trim codes"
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
  let iref_now = i(viref) * 1e6
  set irefnow = "$&iref_now"
  alter vup dc=0
  alter vupb dc=$high
  alter vdn dc=$high
  alter vdnb dc=0
  op
  let idn = -vforce#branch * 1e6
  set idn = "$&idn"
  let ideal = $codevalue * $irefnow / 5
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
echo "charge_pump: leakage"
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

* measure static power at 0.85 V, the pump's own supply current
alter vforce dc=0.85
op
let power = (i(viref) - vpump#branch) * $high * 1e6
echo power_uw = $&power

* release the output for the pulse tests
alter rforce 1e12
alter vboost dc=0

* run every pulse in one transient
echo "charge_pump: pulse transient"
tran 2p 401n 0 2p

* measure pulse charge, normal and boosted
foreach boostcode 0 1
  let offset = $boostcode * 140e-9
  let q_up = -1e30
  let q_dn = -1e30
  let q_pair = -1e30
  let q_last = -1e30
  let p_avg = -1e30
  let start = offset + 1e-9
  let stop = start + 20e-9
  meas tran q_up integ i(vmeter) from=$&start to=$&stop
  let start = offset + 21e-9
  let stop = start + 20e-9
  meas tran q_dn integ i(vmeter) from=$&start to=$&stop
  let start = offset + 41e-9
  let stop = start + 20e-9
  meas tran q_pair integ i(vmeter) from=$&start to=$&stop
  let start = offset + 81e-9
  let stop = start + 20e-9
  meas tran q_last integ i(vmeter) from=$&start to=$&stop
  let start = offset + 1e-9
  let stop = start + 100e-9
  meas tran p_avg avg i(vpump) from=$&start to=$&stop
  if q_up < -1e29 | q_dn < -1e29 | q_pair < -1e29 | q_last < -1e29 | p_avg < -1e29
    echo error: pulse charge measure failed
    set failed = 1
  end
  let q_up_fc = q_up * 1e15
  let q_dn_fc = -q_dn * 1e15
  let q_imbalance_fc = q_pair * 1e15
  let q_imbalance_last_fc = q_last * 1e15
  let power_pulsing_uw = ($irefua * 1e-6 - p_avg) * $high * 1e6
  echo q_up_fc_boost{$boostcode} = $&q_up_fc
  echo q_dn_fc_boost{$boostcode} = $&q_dn_fc
  echo q_imbalance_fc_boost{$boostcode} = $&q_imbalance_fc
  echo q_imbalance_last_fc_boost{$boostcode} = $&q_imbalance_last_fc
  echo power_pulsing_uw_boost{$boostcode} = $&power_pulsing_uw
end
let q_aligned = q_last

* compare unequal boosted pairs with the boosted current times the lead
* The ratio takes out the imbalance of the last aligned boosted pair.
echo "charge_pump: unequal boosted pairs"
let cycle = 12
set worst = 0
foreach lead 0.5 -0.5 1 -1 2 -2 4 -4
  let start = cycle * 20e-9 + 1e-9
  let q_lead = -1e30
  let stop = start + 20e-9
  meas tran q_lead integ i(vmeter) from=$&start to=$&stop
  if q_lead < -1e29
    echo error: boosted pair measure failed
    set failed = 1
  end
  let lead_s = $lead * 1e-9
  if lead_s > 0
    let expected = $iupboost * lead_s
  else
    let expected = $idnboost * lead_s
  end
  let q_lead_fc = q_lead * 1e15
  let expected_fc = expected * 1e15
  let ratio = (q_lead - q_aligned) / expected
  echo q_boost_fc_lead{$lead}ns = $&q_lead_fc
  echo q_expected_fc_lead{$lead}ns = $&expected_fc
  echo q_ratio_lead{$lead}ns = $&ratio
  if abs(ratio - 1) > $worst
    let worstvalue = abs(ratio - 1)
    set worst = "$&worstvalue"
  end
  let cycle = cycle + 1
end
let worst_pct = 100 * $worst
echo boost_pair_error_max_pct = $&worst_pct

if $failed = 1
  quit 1
end
quit 0
.endc
.end
