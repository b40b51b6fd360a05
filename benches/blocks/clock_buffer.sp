Clock buffer bench
.include ../../build/header/tt.spice
.include ../../build/xschem/clock_buffer.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param freq=1e9
.param edge=150p
.param enable_on=1n
.param enable_off=1
.param power_on=0.1n
.options method=trap

* Supplies, the cell's own measured apart
Vcell vdd 0 {vdd}
Vload vdd_load 0 {vdd}

* Ring-like input, short of the rails with slow edges
Vring ring 0 PULSE(0.15 {vdd-0.15} 0.3n {edge} {edge} {0.5/freq-edge} {1/freq})
Rring ring in_source 2k
Vsense in_source in 0

* Enables from logic buffers, the ring's enable first
Vout_enable out_enable_source 0 PWL(0 0 {enable_on} 0 {enable_on+100p} {vdd} {enable_off} {vdd} {enable_off+100p} 0)
Xout_enable out_enable_source 0 0 vdd_load vdd_load out_enable sky130_fd_sc_hd__buf_2
Venable enable_source 0 PWL(0 0 {power_on} 0 {power_on+100p} {vdd})
Xenable enable_source 0 0 vdd_load vdd_load enable sky130_fd_sc_hd__buf_1

Xcell vdd 0 in out_enable enable clk_out div_in clock_buffer

* Start both flops and the gate latch at 1, the worst state a power-up can leave
.ic v(xcell.first_master)={vdd} v(xcell.first_master_bar)=0 v(xcell.first_slave)=0 v(xcell.first_q)={vdd}
.ic v(xcell.second_master)={vdd} v(xcell.second_master_bar)=0 v(xcell.second_slave)=0 v(xcell.second_q)={vdd}
.ic v(xcell.gate_store)={vdd} v(xcell.gate_bar)=0 v(xcell.gate_enable)={vdd}

* Divider input, one TSPC 2/3 cell and its wire (estimate)
Cdivider div_in 0 10f

* Spine, 1 mm of met3 in three pi sections (150 fF wire estimate)
Cspine0 clk_out 0 25f
Rspine1 clk_out spine1 sky130_fd_pr__res_generic_m3 w=1 l=333.33
Cspine1 spine1 0 50f
Rspine2 spine1 spine2 sky130_fd_pr__res_generic_m3 w=1 l=333.33
Cspine2 spine2 0 50f
Rspine3 spine2 far sky130_fd_pr__res_generic_m3 w=1 l=333.33
Cspine3 far 0 25f
Xspine far 0 0 vdd_load vdd_load spine_out sky130_fd_sc_hd__clkbuf_16
* Spine beyond the buffer (estimate)
Cspine_out spine_out 0 100f

.control
set num_threads=1
set failures = 0

* Preset every measure to an impossible value and test it after, a failed measure keeps the old value

* Create the vectors read after a run in the constant plot, each run hides the vectors of older plots
let period = 0
let step = 0
let stop = 0
let start = 0
let finish = 0
let on_at = 0
let off_at = 0

* Measure duty, swing, delay and power per frequency
foreach f 6e8 1e9 1.1e9 1.55e9
  alterparam freq=$f
  alterparam enable_on=1n
  alterparam enable_off=1
  reset
  let period = 1/$f
  let step = period/200
  let stop = 0.3n + 30*period
  let start = 0.3n + 20*period
  let finish = start + 8*period
  echo "running $f Hz"
  tran $&step $&stop 0 $&step

  let level = 1e9
  meas tran level avg v(vdd) from=0 to=0.2n
  let half = level/2

  let rise_at = -1
  let fall_at = -1
  let next_at = -1
  meas tran rise_at when v(clk_out)=$&half rise=1 td=$&start
  meas tran fall_at when v(clk_out)=$&half fall=1 td=$&rise_at
  meas tran next_at when v(clk_out)=$&half rise=1 td=$&fall_at
  if rise_at < 0 or fall_at < 0 or next_at < 0
    echo "error: duty measure failed at $f Hz"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  let duty = 100*(fall_at - rise_at)/(next_at - rise_at)

  let in_at = -1
  let out_at = -1
  meas tran in_at when v(in)=$&half rise=1 td=$&start
  meas tran out_at when v(clk_out)=$&half rise=1 td=$&in_at
  let delay = (out_at - in_at)*1e12
  if in_at < 0 or out_at < 0
    echo "error: delay measure failed at $f Hz"
    let failed = $failures + 1
    set failures = "$&failed"
  end

  * Sample the levels in the middle of each half period
  let high_probe = (rise_at + fall_at)/2
  let low_probe = (fall_at + next_at)/2
  let top = 1e9
  meas tran top find v(clk_out) at=$&high_probe
  let bottom = 1e9
  meas tran bottom find v(clk_out) at=$&low_probe
  let far_top = 1e9
  meas tran far_top find v(far) at=$&high_probe
  let far_bottom = 1e9
  meas tran far_bottom find v(far) at=$&low_probe
  let swing = 100*(top - bottom)/level
  let far_swing = 100*(far_top - far_bottom)/level
  let gap = 100*(level - top)/level
  if 100*bottom/level > gap
    let gap = 100*bottom/level
  end
  if 100*(level - far_top)/level > gap
    let gap = 100*(level - far_top)/level
  end
  if 100*far_bottom/level > gap
    let gap = 100*far_bottom/level
  end

  * Measure the edges at the far end
  let low_mark = 0.1*level
  let high_mark = 0.9*level
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time trig v(far) val=$&low_mark rise=1 td=$&low_probe targ v(far) val=$&high_mark rise=1 td=$&low_probe
  meas tran fall_time trig v(far) val=$&high_mark fall=1 td=$&high_probe targ v(far) val=$&low_mark fall=1 td=$&high_probe
  if rise_time < 0 or fall_time < 0
    echo "error: edge measure failed at $f Hz"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  let rise_ps = rise_time*1e12
  let fall_ps = fall_time*1e12

  let div_rise = -1
  let div_fall = -1
  let div_next = -1
  meas tran div_rise when v(div_in)=$&half rise=1 td=$&start
  meas tran div_fall when v(div_in)=$&half fall=1 td=$&div_rise
  meas tran div_next when v(div_in)=$&half rise=1 td=$&div_fall
  if div_rise < 0 or div_fall < 0 or div_next < 0
    echo "error: divider duty measure failed at $f Hz"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  let div_duty = 100*(div_fall - div_rise)/(div_next - div_rise)
  let div_high_probe = (div_rise + div_fall)/2
  let div_low_probe = (div_fall + div_next)/2
  let div_rise_time = 1e9
  meas tran div_rise_time trig v(div_in) val=$&low_mark rise=1 td=$&div_low_probe targ v(div_in) val=$&high_mark rise=1 td=$&div_low_probe
  let div_fall_time = 1e9
  meas tran div_fall_time trig v(div_in) val=$&high_mark fall=1 td=$&div_high_probe targ v(div_in) val=$&low_mark fall=1 td=$&div_high_probe
  let div_rise_ps = div_rise_time*1e12
  let div_fall_ps = div_fall_time*1e12
  let div_top = 1e9
  meas tran div_top find v(div_in) at=$&div_high_probe
  let div_bottom = 1e9
  meas tran div_bottom find v(div_in) at=$&div_low_probe
  let div_swing = 100*(div_top - div_bottom)/level

  let supply = 1e9
  meas tran supply avg i(Vcell) from=$&start to=$&finish
  let power = -1e3*supply*level

  * Charge into in over one rising edge gives its large-signal capacitance
  let charge_from = start - 0.25*period
  let charge_to = start + 0.25*period
  let in_charge = 1e9
  meas tran in_charge integ i(Vsense) from=$&charge_from to=$&charge_to
  let in_start = 1e9
  meas tran in_start find v(in) at=$&charge_from
  let in_end = 1e9
  meas tran in_end find v(in) at=$&charge_to
  if level > 1e8 or top > 1e8 or bottom > 1e8 or far_top > 1e8 or far_bottom > 1e8 or div_top > 1e8 or div_bottom > 1e8
    echo "error: a level measure failed at $f Hz"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  if div_rise_time > 1e8 or div_fall_time > 1e8 or supply > 1e8 or in_charge > 1e8 or in_start > 1e8 or in_end > 1e8
    echo "error: an edge, supply or charge measure failed at $f Hz"
    let failed = $failures + 1
    set failures = "$&failed"
  end

  let megahertz = $f/1e6
  echo "at $&megahertz MHz"
  echo "duty_pct = $&duty"
  echo "swing_pct = $&swing"
  echo "far_swing_pct = $&far_swing"
  echo "rail_gap_pct = $&gap"
  echo "delay_ps = $&delay"
  echo "far_rise_ps = $&rise_ps"
  echo "far_fall_ps = $&fall_ps"
  echo "power_mw = $&power"
  echo "div_duty_pct = $&div_duty"
  echo "div_swing_pct = $&div_swing"
  echo "div_rise_ps = $&div_rise_ps"
  echo "div_fall_ps = $&div_fall_ps"
  if $f = 1e9
    let in_cap = 1e15*abs(in_charge/(in_end - in_start))
    echo "in_cap_ff = $&in_cap"
  end
end

* Sweep the enable phase over one period at 1 GHz
* Keep loop state in shell variables, each run makes a new plot
set sweep_frequency = 1e9
set phases = 16
set phase_from = 0
set phase_span = 1
set shortest = 100
set slot = 0
while $slot < $phases
  let period = 1/$sweep_frequency
  let step = period/200
  let on_at = 5n + period*($phase_from + $slot*$phase_span/$phases)
  let off_at = on_at + 12*period
  let stop = off_at + 5*period
  alterparam freq=$sweep_frequency
  alterparam enable_on=$&on_at
  alterparam enable_off=$&off_at
  reset
  tran $&step $&stop 0 $&step
  let level = 1e9
  meas tran level avg v(vdd) from=0 to=0.2n
  if level > 1e8
    echo "error: supply level not measured"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  let half = level/2
  let low_mark = 0.05*level
  let high_mark = 0.9*level

  * Count pulses before out_enable rises, from the power-up state
  if $slot = 0
    let startup = 0
    let k = 1
    while k < 10
      let crossing = -1
      meas tran crossing when v(clk_out)=$&half rise=$&k
      if crossing < 0 or crossing > on_at
        break
      end
      let startup = k
      let k = k + 1
    end
    echo "startup_pulses = $&startup"
  end

  * Count pulses at both marks, a runt shows as a mismatch
  * Each count ends on a failed crossing measure, so ngspice prints "out of interval" there on purpose
  let low_count = 0
  let k = 1
  while k < 40
    let crossing = -1
    meas tran crossing when v(clk_out)=$&low_mark rise=$&k
    if crossing < 0
      break
    end
    let low_count = k
    let k = k + 1
  end
  let high_count = 0
  let k = 1
  while k < 40
    let crossing = -1
    meas tran crossing when v(clk_out)=$&high_mark rise=$&k
    if crossing < 0
      break
    end
    let high_count = k
    let k = k + 1
  end

  * Measure every pulse width at mid-rail
  let narrowest = 100
  let k = 1
  while k <= high_count
    let rise_at = -1
    let fall_at = -1
    meas tran rise_at when v(clk_out)=$&half rise=$&k
    meas tran fall_at when v(clk_out)=$&half fall=$&k
    if rise_at < 0 or fall_at < 0
      echo "error: pulse $&k not measured"
      let failed = $failures + 1
      set failures = "$&failed"
      break
    end
    let width = 100*(fall_at - rise_at)/period
    if width < narrowest
      let narrowest = width
    end
    let k = k + 1
  end
  if low_count <> high_count
    echo "runt pulse: $&low_count pulses cross 5 %, $&high_count cross 90 %"
    let narrowest = 0
  end
  if high_count < 10
    echo "error: only $&high_count pulses while enabled"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  * Measure the enable latency in output periods
  let first_pulse = -1
  meas tran first_pulse when v(clk_out)=$&half rise=1 td=$&on_at
  if first_pulse < 0
    echo "error: no pulse after the enable"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  let latency = (first_pulse - on_at)/period

  let phase_ps = 1e12*(on_at - 5n)
  echo "phase $&phase_ps ps: $&high_count pulses, narrowest $&narrowest %, latency $&latency periods"
  if narrowest < $shortest
    set shortest = "$&narrowest"
  end
  let next_slot = $slot + 1
  set slot = "$&next_slot"
end
echo "min_pulse_pct = $shortest"
echo "failures = $failures"
.endc
.end
