Divider bench
.include ../../build/header/tt.spice
.include ../../build/xschem/div23_cell.spice
.include ../../build/xschem/divider_control.spice
.include ../../build/xschem/clock_buffer.spice
.include ../../spice/divider.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Settings, rewritten by the sweep script
.param fin=1e9
.param b4=1 b3=0 b2=1 b1=0 b0=0
.param hold_edge=3 holds=2
.param phase=0
.param period={1/fin}
.options method=trap

* Supplies, the divider on its own source
Vdut vdd_dut 0 {vdd}
Vdrive vdrive 0 {vdd}

* Input clock from the clock buffer's divider branch, fed like the ring output
Vclock clock_source 0 PULSE(0.15 {vdd-0.15} {phase} 150p 150p {period/2-150p} {period})
Rclock clock_source ring 2k
Xbuffer vdrive 0 ring out_enable enable clk_out in clock_buffer

* Clock buffer enables, clk_out gated off
Venable enable_source 0 {vdd}
Xenable enable_source 0 0 vdrive vdrive enable sky130_fd_sc_hd__buf_1
Vout_enable out_enable_source 0 0
Xout_enable out_enable_source 0 0 vdrive vdrive out_enable sky130_fd_sc_hd__buf_1
Cspine clk_out 0 150f

* Reference every 20 ns from 1 ns
Vref ref_source 0 PULSE(0 {vdd} 1n 100p 100p 9.9n 20n)
Xref ref_source 0 0 vdrive vdrive ref sky130_fd_sc_hd__buf_2

* Sync high over holds reference edges from hold_edge
* The chain runs freely before, so the hold catches it in normal operation.
.param sync_rise={20n*(hold_edge-1)-1n}
.param sync_fall={20n*(hold_edge+holds-2)+1.5n}
Vsync sync_source 0 PWL(0 0 {sync_rise} 0 {sync_rise+0.1n} {vdd} {sync_fall} {vdd} {sync_fall+0.1n} 0)
Xsync sync_source 0 0 vdrive vdrive sync sky130_fd_sc_hd__buf_1

* Division bits
Vb4 b4_source 0 {vdd*b4}
Vb3 b3_source 0 {vdd*b3}
Vb2 b2_source 0 {vdd*b2}
Vb1 b1_source 0 {vdd*b1}
Vb0 b0_source 0 {vdd*b0}
Xb4 b4_source 0 0 vdrive vdrive n4 sky130_fd_sc_hd__buf_1
Xb3 b3_source 0 0 vdrive vdrive n3 sky130_fd_sc_hd__buf_1
Xb2 b2_source 0 0 vdrive vdrive n2 sky130_fd_sc_hd__buf_1
Xb1 b1_source 0 0 vdrive vdrive n1 sky130_fd_sc_hd__buf_1
Xb0 b0_source 0 0 vdrive vdrive n0 sky130_fd_sc_hd__buf_1

* Divider
Xdivider vdd_dut 0 in n4 n3 n2 n1 n0 sync ref out divider

* Load, the pfd's fb input, the logic's clock input and their wire
Xpfd out 0 0 vdrive vdrive fb_load sky130_fd_sc_hd__buf_2
Xlogic out 0 0 vdrive vdrive clock_load sky130_fd_sc_hd__clkbuf_4
Cwire out 0 20f

.control
set num_threads=1
* Run the restart and five output periods, rewritten by the sweep script
let restart_edge = 5
tran 20p 190n 0 20p
let half = v(vdd_dut)[0] / 2
let ok = 1

* Input edges, 20 % to 80 %
let rise_ps = -1
let fall_ps = -1
let low_mark = 0.2 * v(vdd_dut)[0]
let high_mark = 0.8 * v(vdd_dut)[0]
meas tran rise_ps trig v(in) val=$&low_mark rise=2 targ v(in) val=$&high_mark rise=2
meas tran fall_ps trig v(in) val=$&high_mark fall=2 targ v(in) val=$&low_mark fall=2
if (rise_ps lt 0) or (fall_ps lt 0)
  let ok = 0
end
let rise_ps = rise_ps * 1e12
let fall_ps = fall_ps * 1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"

* Restart latency from the reference edge after sync falls
let tref = -1
let tfirst = -1
meas tran tref when v(ref)=half rise=$&restart_edge
meas tran tfirst when v(out)=half rise=1 td=tref
if (tref lt 0) or (tfirst lt 0)
  let ok = 0
end
let latency_ns = (tfirst - tref) * 1e9
echo "latency_ns = $&latency_ns"

* Split the latency at the input edge that restarts cell 0's clock
let tclock = -1
let tedge = -1
meas tran tclock when v(xdivider.clk0)=half rise=1 td=tref
let edge_from = tclock - 0.4e-9
meas tran tedge when v(in)=half rise=1 td=edge_from
if (tclock lt 0) or (tedge lt 0) or (tedge gt tclock)
  let ok = 0
end
let wait_ns = (tedge - tref) * 1e9
let own_ns = (tfirst - tedge) * 1e9
echo "wait_ns = $&wait_ns"
echo "own_ns = $&own_ns"

* Count input rising edges in each output period
let high = v(in) gt half
let points = length(high)
let rising = (high[1,points-1] - high[0,points-2]) gt 0.5
let times = time[1,points-1]
let edges = vector(5)
let k = 0
while k lt 5
  let rise_index = k + 1
  let t_edge = -1
  meas tran t_edge when v(out)=half rise=$&rise_index td=tref
  if t_edge lt 0
    let ok = 0
  end
  let edges[k] = t_edge
  let k = k + 1
end
let ratio_min = 1e9
let ratio_max = 0
let k = 0
while k lt 4
  let window = rising * (times gt edges[k]) * (times le edges[k+1])
  let count = mean(window) * length(window)
  echo "ratio_$&k = $&count"
  if count lt ratio_min
    let ratio_min = count
  end
  if count gt ratio_max
    let ratio_max = count
  end
  let k = k + 1
end
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"

* Width of the first output pulse
let tlow = -1
meas tran tlow when v(out)=half fall=1 td=tfirst
if tlow lt 0
  let ok = 0
end
let width_ns = (tlow - tfirst) * 1e9
echo "width_ns = $&width_ns"

* Power over the counted periods
let supply = 1
let from_time = edges[0]
let to_time = edges[4]
meas tran supply avg i(vdut) from=$&from_time to=$&to_time
if supply gt 0
  let ok = 0
end
let power_mw = -supply * v(vdd_dut)[0] * 1e3
echo "power_mw = $&power_mw"
echo "ok = $&ok"
.endc
.end
