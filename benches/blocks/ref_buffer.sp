Reference input buffer bench
.include ../../build/header/tt.spice
.include ../../build/xschem/ref_buffer.spice
.include ../../build/xschem/pfd.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supplies
Vbuffer vdd 0 {vdd}
Vload load 0 {vdd}

* Reference, 50 MHz with 1 ns edges through 50 ohm
Vref ref_source 0 PULSE(0 {vdd} 2n 1n 1n 9n 20n)
Rref ref_source ref_in 50
Xbuffer vdd 0 ref_in ref_pfd ref_clk ref_buffer

* Detector input and clock buffer loads
* Feedback stays low, so UP stays high, and the detector still loads ref_pfd with its full input.
Xdetector load 0 ref_pfd 0 0 up upb dn dnb late pfd
Cup up 0 10f
Cupb upb 0 10f
Cdn dn 0 10f
Cdnb dnb 0 10f
Cpfd_wire ref_pfd 0 10f
Xclock_load ref_clk 0 0 load load clock_out sky130_fd_sc_hd__clkbuf_4
Cclock_wire ref_clk 0 20f

* Slow triangle for the thresholds
Vramp ramp_source 0 PWL(0 0 42n 0 142n {vdd} 242n 0)
Rramp ramp_source ramp_in 50
Xramp load 0 ramp_in ramp_pfd ramp_clk ref_buffer
Cramp_pfd ramp_pfd 0 10f
Cramp_clk ramp_clk 0 20f

.options method=trap
.control
set num_threads=1
tran 5p 242n 0 10p
let failures = 0
meas tran supply find v(vdd) at=1n
let vhalf = supply / 2

* Mark every measure as failed until it succeeds
foreach name in_rise in_fall pfd_rise pfd_fall clk_rise clk_fall pfd_next clk_next pfd_edge clk_edge ramp_up ramp_down threshold_rise threshold_fall supply_current
  let $name = -1
end

* Edges of the second cycle
meas tran in_rise when v(ref_in)=$&vhalf rise=2
meas tran in_fall when v(ref_in)=$&vhalf fall=2
meas tran pfd_rise when v(ref_pfd)=$&vhalf rise=2
meas tran pfd_fall when v(ref_pfd)=$&vhalf fall=2
meas tran clk_rise when v(ref_clk)=$&vhalf rise=2
meas tran clk_fall when v(ref_clk)=$&vhalf fall=2
meas tran pfd_next when v(ref_pfd)=$&vhalf rise=3
meas tran clk_next when v(ref_clk)=$&vhalf rise=3

* Rise times, 10 to 90 percent
let low = supply * 0.1
let high = supply * 0.9
meas tran pfd_edge trig v(ref_pfd) val=$&low rise=2 targ v(ref_pfd) val=$&high rise=2
meas tran clk_edge trig v(ref_clk) val=$&low rise=2 targ v(ref_clk) val=$&high rise=2

* Thresholds on the slow triangle
meas tran ramp_up when v(ramp_pfd)=$&vhalf rise=1 td=40n
meas tran ramp_down when v(ramp_pfd)=$&vhalf fall=1 td=40n
meas tran threshold_rise find v(ramp_in) at=$&ramp_up
meas tran threshold_fall find v(ramp_in) at=$&ramp_down

* Supply current over one cycle
meas tran supply_current avg i(Vbuffer) from=20n to=40n

* Count failed measures
foreach name in_rise in_fall pfd_rise pfd_fall clk_rise clk_fall pfd_next clk_next pfd_edge clk_edge ramp_up ramp_down threshold_rise threshold_fall
  if $name lt -0.5
    echo "$name = failed"
    let failures = failures + 1
  end
end
if supply_current gt 0
  echo "supply_current = failed"
  let failures = failures + 1
end

* Branch delays from the input pin
let delay_pfd_rise_ps = (pfd_rise - in_rise) * 1e12
let delay_pfd_fall_ps = (pfd_fall - in_fall) * 1e12
let delay_clk_rise_ps = (clk_rise - in_rise) * 1e12
let delay_clk_fall_ps = (clk_fall - in_fall) * 1e12
let delay_pfd_ps = (delay_pfd_rise_ps + delay_pfd_fall_ps) / 2
let delay_clk_ps = (delay_clk_rise_ps + delay_clk_fall_ps) / 2
print delay_pfd_ps delay_pfd_rise_ps delay_pfd_fall_ps
print delay_clk_ps delay_clk_rise_ps delay_clk_fall_ps

* Duty cycle of each branch
let duty_pct = (pfd_fall - pfd_rise) / (pfd_next - pfd_rise) * 100
let duty_clk_pct = (clk_fall - clk_rise) / (clk_next - clk_rise) * 100
print duty_pct duty_clk_pct

* Edges and thresholds
let edge_pfd_ps = pfd_edge * 1e12
let edge_clk_ps = clk_edge * 1e12
print edge_pfd_ps edge_clk_ps
let threshold_rise_mv = threshold_rise * 1000
let threshold_fall_mv = threshold_fall * 1000
let hysteresis_mv = (threshold_rise - threshold_fall) * 1000
print threshold_rise_mv threshold_fall_mv hysteresis_mv

* Power
let power_uw = -supply_current * supply * 1e6
print power_uw
print failures
if failures gt 0
  quit 1
end
.endc
.end
