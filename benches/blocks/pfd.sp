Phase-frequency detector bench
.include ../../build/header/tt.spice
.include ../../build/xschem/pfd.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supplies
Vpfd vdd 0 {vdd}
Vdrive drive 0 {vdd}

* Reference, 50 MHz with 100 ps edges
Vref ref_source 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)

* Feedback, one phase offset a cycle
* Offsets in ps: 0 0 -50 -10 0 10 50 1000 2000 0 500 0
* then 1100 to 1900 in 100 ps steps, and -1100 to -1900
Vfb fb_source 0 PWL(
+ 0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0
+ 25.1n {vdd} 35n {vdd} 35.1n 0 44.95n 0 45.05n {vdd} 54.95n {vdd}
+ 55.05n 0 64.99n 0 65.09n {vdd} 74.99n {vdd} 75.09n 0 85n 0
+ 85.1n {vdd} 95n {vdd} 95.1n 0 105.01n 0 105.11n {vdd} 115.01n {vdd}
+ 115.11n 0 125.05n 0 125.15n {vdd} 135.05n {vdd} 135.15n 0 146n 0
+ 146.1n {vdd} 156n {vdd} 156.1n 0 167n 0 167.1n {vdd} 177n {vdd}
+ 177.1n 0 185n 0 185.1n {vdd} 195n {vdd} 195.1n 0 205.5n 0
+ 205.6n {vdd} 215.5n {vdd} 215.6n 0 225n 0 225.1n {vdd} 235n {vdd}
+ 235.1n 0
+ 246.1n 0 246.2n {vdd} 256n {vdd} 256.1n 0
+ 266.2n 0 266.3n {vdd} 276.1n {vdd} 276.2n 0
+ 286.3n 0 286.4n {vdd} 296.2n {vdd} 296.3n 0
+ 306.4n 0 306.5n {vdd} 316.3n {vdd} 316.4n 0
+ 326.5n 0 326.6n {vdd} 336.4n {vdd} 336.5n 0
+ 346.6n 0 346.7n {vdd} 356.5n {vdd} 356.6n 0
+ 366.7n 0 366.8n {vdd} 376.6n {vdd} 376.7n 0
+ 386.8n 0 386.9n {vdd} 396.7n {vdd} 396.8n 0
+ 406.9n 0 407n {vdd} 416.8n {vdd} 416.9n 0
+ 423.9n 0 424n {vdd} 433.8n {vdd} 433.9n 0
+ 443.8n 0 443.9n {vdd} 453.7n {vdd} 453.8n 0
+ 463.7n 0 463.8n {vdd} 473.6n {vdd} 473.7n 0
+ 483.6n 0 483.7n {vdd} 493.5n {vdd} 493.6n 0
+ 503.5n 0 503.6n {vdd} 513.4n {vdd} 513.5n 0
+ 523.4n 0 523.5n {vdd} 533.3n {vdd} 533.4n 0
+ 543.3n 0 543.4n {vdd} 553.2n {vdd} 553.3n 0
+ 563.2n 0 563.3n {vdd} 573.1n {vdd} 573.2n 0
+ 583.1n 0 583.2n {vdd} 593n {vdd} 593.1n 0)

* Hold during the cycle at 205 ns
Vhold hold_source 0 PWL(0 0 200n 0 200.1n {vdd} 215n {vdd} 215.1n 0)

* Kit buffers as drivers
Xref_driver ref_source 0 0 drive drive ref sky130_fd_sc_hd__buf_2
Xfb_driver fb_source 0 0 drive drive fb sky130_fd_sc_hd__buf_2
Xhold_driver hold_source 0 0 drive drive hold sky130_fd_sc_hd__buf_1

Xpfd vdd 0 ref fb hold up upb dn dnb late pfd

* Pump switch gates and wire
Cup up 0 10f
Cupb upb 0 10f
Cdn dn 0 10f
Cdnb dnb 0 10f
Clate late 0 5f

.options method=trap
.control
set num_threads=1
tran 5p 605n 0 10p
let failures = 0
meas tran supply find v(vdd) at=1n
let vhalf = supply / 2

* Mark every measure as failed until it succeeds
foreach name up_rise dn_rise upb_fall dnb_fall up_fall dn_fall upb_rise dnb_rise cross_up cross_dn cross_up_v cross_dn_v late_1ns_v late_2ns_v late_clear_v hold_up_max hold_dn_max supply_current
  let $name = -1
end

* Edges at zero offset
let edge = 84e-9
meas tran up_rise when v(up)=$&vhalf rise=1 td=$&edge
meas tran dn_rise when v(dn)=$&vhalf rise=1 td=$&edge
meas tran upb_fall when v(upb)=$&vhalf fall=1 td=$&edge
meas tran dnb_fall when v(dnb)=$&vhalf fall=1 td=$&edge
meas tran up_fall when v(up)=$&vhalf fall=1 td=$&edge
meas tran dn_fall when v(dn)=$&vhalf fall=1 td=$&edge
meas tran upb_rise when v(upb)=$&vhalf rise=1 td=$&edge
meas tran dnb_rise when v(dnb)=$&vhalf rise=1 td=$&edge

* Complementary crossings
meas tran cross_up when v(up)=v(upb) cross=1 td=$&edge
meas tran cross_dn when v(dn)=v(dnb) cross=1 td=$&edge
meas tran cross_up_v find v(up) at=$&cross_up
meas tran cross_dn_v find v(dn) at=$&cross_dn

* Late flag after a 1 ns and a 2 ns lag, then cleared
meas tran late_1ns_v find v(late) at=160n
meas tran late_2ns_v find v(late) at=180n
meas tran late_clear_v find v(late) at=200n

* Hold keeps both outputs low
meas tran hold_up_max max v(up) from=202n to=215n
meas tran hold_dn_max max v(dn) from=202n to=215n

* Supply current over one cycle at zero offset
meas tran supply_current avg i(Vpfd) from=20n to=40n

* Count failed measures
foreach name up_rise dn_rise upb_fall dnb_fall up_fall dn_fall upb_rise dnb_rise cross_up cross_dn cross_up_v cross_dn_v late_1ns_v late_2ns_v late_clear_v hold_up_max hold_dn_max
  if $name lt -0.5
    echo "$name = failed"
    let failures = failures + 1
  end
end
if supply_current gt 0
  echo "supply_current = failed"
  let failures = failures + 1
end

* Reset width and skew
let reset_ps = (min(up_fall, dn_fall) - max(up_rise, dn_rise)) * 1e12
let rise_group = vector(4)
let rise_group[0] = up_rise
let rise_group[1] = dn_rise
let rise_group[2] = upb_fall
let rise_group[3] = dnb_fall
let fall_group = vector(4)
let fall_group[0] = up_fall
let fall_group[1] = dn_fall
let fall_group[2] = upb_rise
let fall_group[3] = dnb_rise
let skew_rise_ps = (vecmax(rise_group) - vecmin(rise_group)) * 1e12
let skew_fall_ps = (vecmax(fall_group) - vecmin(fall_group)) * 1e12
let skew_ps = max(skew_rise_ps, skew_fall_ps)
let skew_up_dn_ps = max(abs(up_rise - dn_rise), abs(up_fall - dn_fall)) * 1e12
print reset_ps skew_ps skew_rise_ps skew_fall_ps skew_up_dn_ps
print cross_up_v cross_dn_v

* Width difference at each offset
let cycle = 2
foreach name m50 m10 0 p10 p50
  let edge = 4e-9 + cycle * 20e-9
  let width_up_rise = -1
  let width_up_fall = -1
  let width_dn_rise = -1
  let width_dn_fall = -1
  meas tran width_up_rise when v(up)=$&vhalf rise=1 td=$&edge
  meas tran width_up_fall when v(up)=$&vhalf fall=1 td=$&edge
  meas tran width_dn_rise when v(dn)=$&vhalf rise=1 td=$&edge
  meas tran width_dn_fall when v(dn)=$&vhalf fall=1 td=$&edge
  if min(min(width_up_rise, width_up_fall), min(width_dn_rise, width_dn_fall)) lt 0
    echo "width_diff_{$name}_ps = failed"
    let failures = failures + 1
  else
    let width_diff_{$name}_ps = ((width_up_fall - width_up_rise) - (width_dn_fall - width_dn_rise)) * 1e12
    print width_diff_{$name}_ps
  end
  let cycle = cycle + 1
end

* Logic levels of late and hold
let late_1ns = late_1ns_v gt vhalf
let late_2ns = late_2ns_v gt vhalf
let late_clear = late_clear_v gt vhalf
print late_1ns late_2ns late_clear
print hold_up_max hold_dn_max

* Lag at which late first sets, fb behind ref then fb ahead
let cycle = 12
foreach side up dn
  let {$side}_threshold_ns = -1
  let lag_ps = 1100
  let settled = 0
  while lag_ps < 1950
    let sample_at = 20e-9 + cycle * 20e-9
    let late_now = -1
    meas tran late_now find v(late) at=$&sample_at
    if late_now lt -0.5
      echo "late_{$side}_$&lag_ps = failed"
      let failures = failures + 1
    end
    if late_now gt vhalf
      if settled = 0
        let {$side}_threshold_ns = lag_ps / 1000
        let settled = 1
      end
    else
      if settled = 1
        echo "late_{$side} cleared again at $&lag_ps ps"
        let failures = failures + 1
      end
    end
    let lag_ps = lag_ps + 100
    let cycle = cycle + 1
  end
  if settled = 0
    echo "late_{$side} never set up to 1900 ps"
    let failures = failures + 1
  end
end
print up_threshold_ns dn_threshold_ns

* Power
let power_uw = -supply_current * supply * 1e6
print power_uw
print failures
if failures gt 0
  quit 1
end
.endc
.end
