Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below is a failing case worked through the plan
by hand, its severity, the change that the design carries for it, and the test or run that covers it. A test
written as pending is not built yet and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A trim that pumps the filter for a fixed time drives vctrl past the pump's compliance, because the drop
       across R1 sits on the ramp. The code comes out 1.3 to 1.5 times high and ss misses phase margin.
     - Misses bandwidth and phase margin
     - The trim counts divided edges with vctrl held at two ladder taps. Each preset drives vctrl and C1's top
       plate together. The pump has no forced-current input.
     - Blocks bench (trim code, bw_mhz, pm_deg at every corner and N)
   * - 2
     - A trim of Icp Kvco / (N Ctot) ignores R1, which moves with the resistor corner, so ss crosses at 2.4 MHz
       with about 49 degrees and ff at 1.4 MHz.
     - Misses phase margin or bandwidth
     - iref is a vdd ladder tap forced across a res_high_po of R1's width (bias cell), so Icp R1 is a resistor
       ratio times the code. The two counts use taps of the same supply.
     - Blocks bench at ss and ff for every N; pending: crossings run with passives against transistors
   * - 3
     - Calling the closed-loop -3 dB frequency the bandwidth gives 2.95 MHz at typical, above 2.8 MHz.
     - Misses bandwidth as worded
     - The bandwidth is the unity-gain crossover of the open-loop gain. The model prints the -3 dB frequency
       beside it.
     - ``tests/test_model.py`` (2.0 MHz crossover, 61.9 degrees)
   * - 4
     - A binary MIM bank with plus or minus 11 % bands leaves the three fastest band pairs overlapping by only
       4.5 to 9.5 %.
     - Misses band overlap
     - Bands cover about plus or minus 15 %, with the worst adjacent pair designed to 15 % of the faster band's
       lowest frequency.
     - ``benches/blocks/ring_sweep.py`` at each corner; pending: blocks bench overlap_pct row
   * - 5
     - At ss, -40 C and 1.71 V the top band reaches only about 930 MHz, so N = 20 fails calibration there.
     - Misses range at a required crossing
     - The typical range is aimed at 1.55 GHz, and the divider counts up to 1.1 times the fastest ring frequency
       of the corner.
     - ``benches/blocks/ring_sweep.py ss_cold``; pending: crossings target
   * - 6
     - The search can leave the target at a band edge, and four 32-cycle windows cannot see a loop railed 0.5 %
       slow, so the lock flag can rise on a slipping clock.
     - Breaks lock in operation
     - Nearer-of-two band comparison with a stated tie rule. Lock also needs 128 cycles with no late pulse, and
       the PFD's late output exists for that.
     - Logic bench (loop held 0.5 % off frequency with no false lock, targets at band boundaries)
   * - 7
     - A count window launched just after the rising reference edge changes inside the synchroniser's aperture
       when div_clk is aligned to it, so a locked loop can count 31 or 33.
     - False loss of lock
     - The window opens and closes on the falling reference edge, 10 ns from the aligned edges.
     - Logic bench with div_clk swept over one reference period
   * - 8
     - out_enable arrives at a fixed phase of the output period, and at some corner it meets the gate latch's
       closing edge and sends a runt pulse to the core.
     - Runt pulses on the core clock
     - out_enable is retimed by two flops on the output clock ahead of the latch in clock_buffer.
     - ``benches/blocks/clock_buffer.sp`` enable phase sweep at ss and ff
   * - 9
     - In boost the pump leaves its compliance for errors above about 2 ns, while the error when hold falls can be
       up to 20 ns.
     - Lock time at risk
     - The divider restarts on a reference edge before hold falls, so the loop closes with a small error.
     - Loop bench: boosted start with a 2 ns error (``initial_error_ps``); pending: model acquisition with
       compliance
   * - 10
     - A loop bench that repeats the block runs lasts about 36 minutes against a 30-minute limit, and a fault
       aimed at it doubles CI.
     - Sign-off fails as planned
     - The loop bench measures only the ring gain and pump current before its lock run, carries minutes = 45, and
       no fault is aimed at it.
     - bench_cpu_min of the loop bench, and its CPU and wall times in the note "Bench time"
   * - 11
     - The static phase error budget had no charge-sharing term, and a source switch sized for the boost current
       holds enough charge to pass 120 ps.
     - Both static phase error rows at risk
     - The budget holds 40 ps (1.3 fC) for charge sharing, and the boost legs have their own switches.
     - ``benches/blocks/charge_pump.sp`` (q_imbalance_fc); pending: pfdcp bench under mismatch
   * - 12
     - A band covers plus or minus 15 % and the search leaves the target within 10 % of its centre, so one
       calibration cannot follow the ring over the whole temperature range.
     - Loss of lock in operation
     - Loss of lock shows on the sticky bit, and auto_recal or the bring-up code recalibrates. See also case 1 of
       the second review.
     - Hold bench hold_margin_mv (calibrated at one extreme of temperature and supply, moved to the other)

Second review
-------------

The second review worked four more cases through the plan and the specification. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Calibrated at -40 C with the target 10 % from the band's centre, an uncompensated starved ring drifts far
       more than the 5 % left as the die heats to 125 C. vctrl reaches the end of its window, lock drops and
       the core clock stops until a recalibration ends.
     - Loss of the core clock in operation
     - One band and trim code must hold lock over the whole temperature and supply range. The ring's fixed
       starving current comes from a Vgs-referenced source whose temperature slope cancels that of the vctrl
       follower.
     - ``benches/blocks/ring_vco.sp`` at a fixed band and vctrl over -40, 27 and 125 C and 1.71 to 1.89 V;
       pending: a bench that calibrates at each extreme and moves to the other
   * - 2
     - The spur row can pass on schematics, because the loop bench runs the xschem netlists and nothing extracts
       the drawn PFD and pump. An LVS error or a few fC of layout imbalance in the pump would not show.
     - Spur row met on the wrong netlist
     - The loop bench prints ``spur_dbc`` only when the PFD and pump netlists are extracted layouts, and
       ``spur_schematic_dbc`` otherwise, so the row fails until the layout exists.
     - Loop bench; pending: a configuration of kind analog for pfd and charge_pump with a layout fault
   * - 3
     - The final band must count within 4 of 32 (plus or minus 12.5 %) while a band covers plus or minus 15 %, so
       a fast corner at N = 12 or ss at -40 C with N = 20 ends in cal_fail although the range rows pass. Band 000
       is never counted.
     - Calibration fails where the range rows pass
     - A band is accepted when the trim counts bracket the target (c1 <= 128 <= c2 over 128-cycle counts), and band 000 is counted
       whenever it is the search result. The rule is in the datasheet's calibration section.
     - Logic bench with targets at band boundaries and a retry case
   * - 4
     - The model takes one average gain per band, so bw_mhz returns the trim's own 2 MHz, while a curved band
       locks where its slope is lower (1.2 MHz against 1.4 MHz in the worked case).
     - Bandwidth row met by construction
     - The model takes each band's simulated frequency against vctrl, the trim counts come from that curve, and
       bw_mhz and pm_deg use the slope at the lock voltage for each N.
     - Blocks bench (bw_mhz and pm_deg from the slope at the lock voltage for each N)

Third review
------------

The calibration and verification sections of the plan were revised after the first transistor loop locked. A
reviewer who had only the specification, the revised plan and the measured block figures worked the calibration
through its limits and mode changes by arithmetic. Cases 1 to 5 below are its findings. Cases 6 to 24 were found in
the first transistor runs and on reading the benches against the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Setting a band bit speeds the ring up, so the search ends on the fastest band at or below the target, and
       its slower neighbour can never be nearer. With the 7.3 % overlap at ss, a target 1.15 times the slower
       band's centre ends in a band whose high count falls short, the bracket fails and the retry takes the cold
       start to 34 us.
     - Misses cold start
     - The search counts the result and its faster neighbour, vmid sits at the bands' frequency centre, the trim
       counts run for 128 cycles (912 cycles, 18.2 us, in all), and the overlap is designed with margin so that
       the retry is never needed at a specified corner.
     - Logic bench (cold start at every N and corner, a target at a band edge), blocks bench (overlap_pct,
       lock_time_us)
   * - 2
     - The trim sets the chord gain across the window, but the loop crosses over at the local slope, which on band
       5 at tt falls from 1.7 to 0.5 times the chord. Targets high in a band cross at 1.05 to 1.4 MHz.
     - Misses bandwidth
     - The trim code is scaled by g(x), the chord-to-slope ratio where the counts place the target, and the model
       takes each band's curve and its slope at the lock voltage for each N.
     - Blocks bench (bw_mhz and pm_deg for every N at every corner)
   * - 3
     - The trim ends at preset_high, so the loop closed from vhigh with the ring 5 to 13 % fast and the divider
       2.7 to 4.3 ns late. In boost a 4.3 ns UP pulse lifts vctrl by about 0.4 V, past the pump's compliance.
     - Lock time at risk
     - A 32-cycle preset_mid step comes before sync, and the divider's restart lag is mended in the circuit.
     - Loop bench started from the sequence's preset_mid step and restart; divider bench restart error
   * - 4
     - At 9 % for 5 % of supply, a sag from 1.8 V to 1.71 V after calibration at N = 20 asks for vctrl above
       1.23 V, past the window and the pump's compliance, and the loop loses lock.
     - Loss of lock in operation
     - The ring's supply pushing is budgeted at 2.5 % for 5 % of supply, and the search keeps the target near the
       band's centre.
     - Hold bench hold_margin_mv (calibrate at one extreme, move to the other), ring sweep drift run
   * - 5
     - Resetting the clock gate's flops while out_enable is low would close the gate at any output phase on every
       write of N, which is the runt that case 8 of the first review retimed away. Without any reset, up to two
       pulses reach clk_out at power-up.
     - Runt pulses on the core clock
     - The flops and the latch are reset from enable, while the ring is stopped, and the sequencer drops
       out_enable a reference cycle before enable.
     - Clock buffer bench (power-up case with both flops at 1, enable sweep), logic bench (out_enable before
       enable)
   * - 6
     - The loop bench's lock run took 18.8 to 25.5 CPU minutes here, and a machine of the same kind 1.6 times
       slower timed it out at tt and ff against its 45-minute limit.
     - Sign-off fails on a slower machine
     - The bench uses the specification's two-run form. A settling run with the ring, clock buffer and divider as
       stand-ins fitted to the bench's own ring runs settles the loop, and ten reference cycles with every cell on
       transistors show the count and the correction. The two run side by side.
     - CPU and wall minutes of every corner when the form was adopted (10.7, 11.0 and 11.2 CPU minutes, 7.2 to
       7.7 of wall time), ``doc/notes/loop-two-run-form.md``
   * - 7
     - The 5 ps stretch of the loop bench never ran at 5 ps, because its pulse source added no time points, so
       every earlier loop figure came from 20 ps steps. At a true 5 ps step the ring runs 0.03 to 0.06 % faster
       and the loop pulls again for several of its time constants.
     - Figures taken at another step than stated
     - The settling run's ring is a table of its fitted curve, whose rate does not depend on the step, so its last
       20 cycles run at 5 ps without settling again. The transistor run runs at 5 ps throughout.
     - Loop bench ``settling_steps_per_cycle`` and ``transistor_steps_per_cycle`` (200 at every corner),
       ``doc/notes/loop-fine-step-frequency.md``
   * - 8
     - In the ss lock run the pump added charge while DN was the wider boosted pulse, so the boosted DN leg
       added nothing. The boost sources took their gates through pass switches from the normal bias lines, and
       each pulse dragged those lines by 36 to 60 mV. The block bench fired only aligned pulse pairs.
     - Lock time and model agreement at risk
     - The boost legs have their own diodes at three times Icp, shorter sources and no pass switches.
     - ``benches/blocks/charge_pump.sp`` with unequal boosted pairs, each side leading by 0.5 to 4 ns, at five
       corners
   * - 9
     - The loop bench counted the ring 6.5 to 16.5 ns after the supply rose, before the bias had settled, and
       read 1008.7 MHz at ss where the settled ring gives 1014.5 MHz.
     - Wrong band or trim
     - The ring runs start from an operating point with the clock buffer, divider and spine as load, and count
       after settling.
     - Loop bench ring runs, blocks bench tuning curves
   * - 10
     - The worst adjacent bands overlapped by 7.3 % at ss and 7.0 % at ff, 125 C and 1.71 V, against 10 %, so
       the search's retry would be needed at a specified corner.
     - Misses band overlap
     - The ring was rebuilt on its own supply node with a new band unit. The worst pair now overlaps by 18.6 %
       at ss.
     - Blocks bench overlap_pct at tt, ss and ff, ``ring_sweep.py`` at five corners
   * - 11
     - The clock gate's retiming flops had no reset, so up to two whole pulses reached clk_out after the ring
       started with out_enable low.
     - Runt pulses on the core clock
     - The flops and the latch are held at 0 while enable is low.
     - ``benches/blocks/clock_buffer.sp`` power-up case with both flops at 1, at five corners
   * - 12
     - The divider's first edge after a restart lagged the reference by 2.7 to 4.3 ns, more than the 2 ns that
       the boosted pump handles within its compliance.
     - Lock time at risk
     - hold feeds the divider's run gate directly, so a restart skips the two flops on the input clock. The
       divider's own delay is 0.27 to 0.45 ns, and the lag with the wait for the ring's next edge is 1.6 to
       2.0 ns at 1 GHz.
     - ``benches/blocks/divider_sweep.py --restart 4``, corner files (restart_lag_s)
   * - 13
     - At ss and -40 C the late flag did not set for a 2 ns lag, because the squaring inverter after the RC
       delay slowed when cold and the MIM capacitor of the delay moved with the corner.
     - Lock flag can rise with a large phase error
     - A low-threshold squaring inverter and an nmos gate capacitor. The flag now sets between 1.3 and 1.7 ns
       at every corner.
     - ``benches/blocks/pfd.sp`` lag sweep at five corners
   * - 14
     - At ff, 125 C and 1.71 V one pulse pair was 1.85 to 2.14 fC out of balance and the pump leaked 9.77 nA.
     - Static phase error at a crossing
     - Each dump switch turns off before its switch turns on, and the replica switch is widened.
     - ``benches/blocks/charge_pump.sp`` at ff_hot
   * - 15
     - The ring moved 9 % for 5 % of supply at a fixed band and vctrl, so one calibration could not hold lock
       over the supply tolerance.
     - Loss of lock in operation
     - The ring runs from its own supply node fed by a current source, so vdd reaches it only through that
       source's output resistance. It moves 1.1 % for 5 % of supply.
     - ``ring_sweep.py tt --drift 5 0.9``, hold bench hold_margin_mv
   * - 16
     - The calibration rule was written twice, in the loop bench and in the plan's description of the logic, so
       they could drift apart.
     - Loop bench picks codes the logic would not
     - The rule exists once, in ``soncorepll.model.calibrate``. The loop bench and the blocks bench call it, and
       the logic bench checks the RTL's band and trim against it, replayed with the counts that the RTL saw.
     - Logic bench, loop bench
   * - 17
     - The model restarted the divider one reference edge before the silicon does, and the logic's hold
       release was fitted to the model. In silicon the detector would be live for a period before the restart
       and hold about 20 ns of boosted UP.
     - Lock time at risk
     - The model samples sync on the reference edge as the divider's control cell does. sync is held for two
       cycles, and hold and preset_mid fall with it, so the first pair compared is the restart's own.
     - Logic bench first-pair check, ``tests/test_model.py``
   * - 18
     - Handing each count back to the reference domain cost about 8 cycles, so a cold start with the retry took
       26.4 us against 25 us.
     - Misses cold start on a drifted part
     - The next step's settling starts while the count is handed back. A cold start takes 18.26 us and one with
       the retry 24.84 us.
     - Logic bench retry case
   * - 19
     - Every leaf schematic is a grid of devices joined only by net labels, which a reviewer cannot read as a
       circuit.
     - Schematics cannot be reviewed
     - Every sheet is redrawn with its devices placed by function and joined by wires, with labels only on
       ports, supplies and control or bias lines that reach devices far apart.
     - netgen against the netlists before the redraw (circuits match uniquely, and every device line is equal),
       ``doc/notes/schematics-unwired.md``
   * - 20
     - The loop bench closed the loop 135 ns after its supply ramp, while the pump's bias lines were still rising,
       so for four cycles the pump delivered a few percent of its charge and the phase error grew to 7 ns. The
       model, which pumps at once, disagreed with the transistors by 68 to 84 %.
     - Model agreement row missed
     - The settling run starts from the operating point, with the bias settled, and the bench measures the charge
       that a pulse really delivers and gives it to the model. The model keeps the divided edge that comes before
       the close when DN leads.
     - Loop bench step_error_pct at tt, ss and ff (8.1, 18.6 and 5.3 %), ``tests/test_model.py``
   * - 21
     - The loop bench read each band's curve from one run that stepped vctrl through five levels. At ss the level
       at vmid read 1041 MHz where a run from its own operating point reads 1064 MHz, so the closed loop ran 1.9
       to 3.1 % off the curve and the model needed a fitted ratio.
     - Wrong trim, model agreement fitted rather than met
     - Each level is its own run from its operating point, in one function that the loop and blocks benches
       share. The held transistor ring now runs 0.05 to 0.32 % from the fitted curve.
     - Loop bench ring_fit_error_pct, ``doc/notes/loop-ring-staircase.md``; pending (``loop_fit_offset``)
   * - 22
     - The bench changed pll_ctrl's outputs 0.3 ns after the reference source edge, before the edge reached the
       PFD 0.70 to 0.80 ns later, so the detector compared the edge on which hold falls. At ff the model missed
       by 140.6 %.
     - Model agreement row missed
     - The controls change 1.1 ns after the source edge.
     - Loop bench step_error_pct, ``tests/test_loop_bench.py``, ``doc/notes/loop-hold-race.md``
   * - 23
     - The locked loop settles 99.7 ps early at ss against 120 ps, while the pump alone gives 10.8 ps. The pump's
       dump switches return charge onto its bias lines at every lock pulse.
     - Static phase error row near its limit
     - Separate dump bias lines cut it to 28 ps in a trial but took the pump's own offset past its stretch goal
       at ff, so they were not adopted. The row is met.
     - Loop bench spe_ps, ``doc/notes/loop-phase-error-ss.md``; pending (``loop_phase_error_ss``)
   * - 24
     - Over the ten transistor cycles the loop corrected a small error more slowly than the model, which differed
       by 22 to 25 %. The model took its pump fractions from single 400 ps pulses, while near lock both legs fire
       every cycle and the pump's bias lines move, so UP delivers 0.76 to 0.81 and DN 0.60 to 0.69 of Icp per
       unit of lead. The transistor ring also speeds up during the run.
     - Model optimistic near lock
     - The bench takes the normal fractions from pairs led by 100 ps and 300 ps after six aligned pairs. The
       model now differs by 14.5 to 16.9 %. The ring's creep is not modelled.
     - Loop bench transistor_step_error_pct, ``doc/notes/loop-near-lock-pump-gain.md``; pending
       (``loop_fit_offset``)

Fourth review
-------------

The calibrated loop was reviewed from its netlists, the logs and waveforms of a fresh-clone CI run at tt, ss and
ff, and a few short runs at ss. One reviewer read the circuits, one the benches and one the logic, and a linear
loop written apart from the project was run against the settling runs. The plan's fixes were then read once more
by a reviewer who worked them by arithmetic and with a small time-step model of the ideal loop, which added
cases 8, 9 and 11 below and amended case 1 before any work started. The findings of that review on the logic, the
corner files and a new user's first commands are cases 14 to 18 in the second table. Cases 12 and 13 came later: 12 from the hold row's miss at ss once every band it uses was simulated, which
moves the mid tap of the plan's ladder, and 13 from the blocks bench's run at tt after that move.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Near lock the pump delivered 0.60 (DN) to 0.78 (UP) of its static current times its lead at ss, and 0.67
       to 0.82 elsewhere. Each dump device parked the released source node on the mirror's gate line, and the
       large sources coupled every step onto lines decoupled by about 1.8 pF.
     - Misses bandwidth once judged on delivered charge
     - No released node is parked on a gate line, and each gate line moves by under 2.5 % of its sources'
       overdrive during a pulse.
     - ``benches/blocks/charge_pump.sp`` (pulses every cycle, leads of 100 and 300 ps, gate-line excursions),
       blocks bench rows pump_near_lock_least and pump_near_lock_most
   * - 2
     - The bandwidth row used the static current, so with the measured fractions ss crossed at 1.36 to 1.46 MHz
       while the row showed 1.90 to 2.17 MHz.
     - Misses bandwidth, hidden
     - The model's Icp is the delivered near-lock charge per unit of lead at the chosen code.
     - Blocks bench bw_mhz and pm_deg at every corner and N, ``doc/notes/model-static-pump-bandwidth.md``
   * - 3
     - The pump was simulated at codes 8, 16 and 31 and interpolated, while calibrations pick 8 to 14, so an
       open leg of bit 0, 1 or 2 reached no row.
     - Fault hidden from a row
     - The static currents are simulated at every code and the delivered charge at every code that a
       calibration picks, with no interpolation between codes.
     - ``tests/test_model.py`` (an open bit-2 leg moves bw_mhz at a code with bit 2, a missing code is refused)
   * - 4
     - The dump kicks gave 99.7 ps of static phase error at ss, and the first boosted UP pulse after boost rose
       gave 6.7 fC against about 37 fC.
     - Erodes two margins
     - As case 1, and the boost legs stay biased while enable is high.
     - Loop bench spe_ps at every corner, ``benches/blocks/charge_pump.sp`` first boosted pair
   * - 5
     - The ten-cycle transistor run started at the fitted lock voltage while the held transistor ring ran 0.32 %
       fast, so at ss it ended 703 ps early and was still judged locked. Ring edges were counted in 9 of 10
       periods and the sign test had no minimum.
     - Lock proof does not show lock
     - The run starts where the held ring runs at N x 50 MHz, and the stepped run must keep every edge in the
       200 ps window with 20 ring edges in each of its ten periods.
     - Loop bench transistor runs at tt, ss and ff, ``tests/test_loop_bench.py``
   * - 6
     - The judged model agreement compared the model with the settling run, whose oscillator is the model's own
       curve, and the all-transistor comparison fitted its ring scale on the cycles it was compared with.
     - Row judges the model against itself
     - step_error_pct comes from the transistor runs, with the ring's rate and gain from the open run. The
       settling run's comparison is printed apart as settling_step_error_pct.
     - Loop bench step_error_pct, ``tests/test_loop_bench.py`` (a factor of 2 in bandwidth fails it)
   * - 7
     - The ring's band capacitors floated when their switch was off. After a band change from 0 to 7 at ss the
       ring ran 1093.8 MHz at 80 ns and 1102.0 MHz at 1.1 us, about 15 mV of vctrl, while the hold margin at ss
       was 0.3 mV.
     - Erodes the hold margin and the counts
     - Every off plate has a DC level near mid-supply through a high impedance, and the ring settles within
       0.1 % in 1 us after a band change.
     - Ring bench band change 0 to 7 at ss, every band's range at tt, ss and ff
   * - 8
     - A 100 ps step moves C1's plate by only about 0.42 mV over ten cycles, so a start 50 ps off, a rising ring
       or a rate change between time steps is as large as the step itself.
     - Agreement and lock rows judged on the start, not the step
     - The transistor run is made twice from one state, with and without the step, and sign, plate move and
       step_error_pct are judged on the difference. The open run uses the transistor run's time step and sets
       vctrl within 0.02 % of N x 50 MHz.
     - Loop bench at tt, ss and ff
   * - 9
     - Holding an off bank plate at a rail keeps its capacitor in circuit, since either rail is an AC ground, so
       every band would run as band 0.
     - Range and reachability lost
     - The off plate's level is near mid-supply and its impedance is many times the capacitor's reactance.
     - Ring bench, every band's range
   * - 10
     - The hold row logged a failed calibration at an extreme and went on, and estimated every band but the
       slowest and fastest at each extreme by scaling.
     - Row can pass on a part that never locks
     - A failed calibration at either extreme fails the bench, and the hold bench simulates every band at both
       extremes, with the taps, filter and restart lag measured there.
     - Hold bench hold_margin_mv at every corner, ``tests/test_blocks_bench.py``
   * - 11
     - The loop table and the static phase error budget assumed 32 uA at code 16, while the calibrated Icp is 16
       to 28 uA, where each femtocoulomb costs 36 to 62 ps.
     - Budget does not add up
     - The unit current is sized so that the calibration lands between codes 12 and 24, and the budget is 50 ps
       at the lowest Icp with one charge limit of 0.5 fC a locked cycle.
     - Loop bench spe_ps at every corner, ``benches/blocks/charge_pump.sp`` locked_net_fc
   * - 12
     - The taps are fixed fractions of vdd, so from 1.89 V to 1.71 V vhigh falls 108 mV while the ring's curve at a
       fixed vctrl hardly moves. At ss a calibration at -40 C and 1.89 V tied bands 5 and 6 for N = 17 at vmid,
       kept band 5 with the target at 0.979 V, and at 125 C and 1.71 V that band needs 1.035 V, above vhigh.
     - Loss of lock across temperature and supply
     - vmid taps 13.5 of the ladder's 30 units (0.448 of vdd), near the middle of the range of tap ratios over which
       the model holds every N at tt, ss and ff on the extremes' curves; vlow, vhigh and iref do not move.
     - Hold bench hold_margin_mv at every corner, ``doc/notes/hold-ss-upper-band.md``
   * - 13
     - The logic counts divided edges in a window whose phase the ring sets, so a count can be one above the floor
       that the model's curve counts take. Near a tie the logic's band search keeps the other band: at tt with vmid
       at 13.5 units the cold start for N = 20 set band 5 and trim 19, where the curves give band 6 and trim 15,
       and the bench had no pump figure at code 19.
     - Rows describe another loop than the logic's; bench stops
     - The blocks bench reads the band and trim that each cold start sets, simulates the pump at those codes too,
       and puts those loops into the bandwidth, phase margin, near-lock and hold rows.
     - Blocks bench at every corner, ``tests/test_blocks_bench.py``, ``doc/notes/blocks-cold-start-codes.md``

.. list-table:: Logic, corner file and first-use findings of the fourth review
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The logic bench ran on corner files made at an older commit, fell back silently to synthetic files when one
       was missing, and took the counts from the RTL on trust.
     - Circuit change hidden from the logic rows
     - Each corner file holds a digest of the inputs that made it, and the logic bench refuses a missing or stale
       file with no fallback. The harness compares every count that the logic takes with the divided edges in its
       window.
     - ``tb/logic_bench.py`` with the digest check of ``soncorepll/provenance.py`` (``tests/test_provenance.py``),
       and its line "counts checked against the divided edges"
   * - 15
     - In auto mode at tt, N = 20, a write of BAND = 6 after lock was accepted, moved the ring to 1179.6 MHz a
       cycle later and left out_enable high for three cycles. TRIM = 31 was accepted while locked, at 4.57 MHz and
       36.6 degrees with the sampling delay.
     - Core sees a wrong clock, rows broken in operation
     - In auto mode a write of BAND or TRIM while the logic calibrates or tracks gets pslverr and nothing moves. In
       manual mode a write while tracking is handled as a write of N, so the lock flag and out_enable drop before
       the band or trim moves.
     - Logic bench cases "BAND write while locked in auto mode refused", "TRIM write while locked in auto mode
       refused", "BAND write while locked in manual mode retunes" and "TRIM write while locked in manual mode
       retunes"
   * - 16
     - Yosys's own front end failed on the generated trim table (``unexpected '['``), and the Icarus reset test
       rewrote the table, which hid it.
     - Flow fails as configured by default
     - ``rtl/pll_ctrl_table.svh`` is a SystemVerilog function, which every front end reads.
     - ``tests/test_rtl_read.py`` (the RTL read by Yosys's own front end), and the Icarus reset test in the logic
       bench, which compiles the real table
   * - 17
     - Tried as a new user would, ``make lock`` printed nothing for 8 minutes after the netlists and ended
       ``Error 1``, because ``signoff sim`` exits non-zero while the spur row has no value, although every lock
       row was met. ``make plots`` could not run on a fresh clone.
     - The main command fails for a newcomer
     - The README gives two commands after its results table. ``make lock`` runs the loop bench script, which logs
       its steps, and exits 0 when its own locked figure is 1. ``make plots`` has rules for its inputs.
     - The README's two commands. ``.ci/run`` runs ``make test`` from the README on a fresh clone with an empty
       HOME
   * - 18
     - xschem writes the sheet's absolute path into each netlist, so a digest made in the working tree never
       matches a CI clone, and a digest of netlists alone misses the generator, the corner table and the kit
       models.
     - Logic bench fails on every landing, or passes on stale curves
     - The digest drops comment lines and covers the decks, the generator, the corner table of the limits file and
       the kit model files, and the bench prints which input differs.
     - The logic bench in a fresh-clone ``.ci/run``

Fifth review
------------

The loop with the reworked pump was read again from its netlists, the benches, the model and the logs and
waveforms of a fresh-clone CI run at tt, ss and ff, together with a count of where the sign-off's CPU time goes.
The fixes were then read by a reviewer who had only the specification and the plan, and who worked them by
arithmetic and with a proxy ring of the kit's devices, which added cases 6 and 7 and amended cases 2 and 5.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - spe_ps was read in the settling run, whose divider stand-in reaches the PFD with a 117 ps edge, while the
       real divider's edge is 174 ps (ff) to 231 ps (ss). The two transistor runs put the zero of the filter's
       charge per cycle at about -69 ps (ss), -41.5 ps (tt) and -21 ps (ff), against -55.8, -31.3 and -15.9 ps
       printed.
     - Budget passed by more than the pending list said
     - spe_ps is the zero of a straight line of the filter's charge per cycle against the phase error over both
       transistor runs, and its slope is printed as the delivered gain. The settling run's figure is printed as
       settling_spe_ps. The divider's output edge and the pump's input loads are not matched yet (pending).
     - Loop bench spe_ps at tt, ss and ff, ``tests/test_loop_bench.py``, ``doc/notes/loop-spe-fit.md``
   * - 2
     - A calibration at -40 C and 1.89 V moved to 125 C and 1.71 V leaves ss N = 20 at about 1.35 MHz (band 6,
       trim 17, lock at 1.005 V where the ring's gain is 640 MHz/V against 888 cold), and an ff die at about
       1.28 MHz. hold_margin_mv passes, so no row saw it.
     - Bandwidth out of its range in operation
     - The hold bench gives the bandwidth and phase margin at the other extreme for every N and both directions,
       with the ring's curve and the pump's static and near-lock figures simulated there, as own rows. One attempt
       at a supply-independent unit current is recorded; the rows are pending.
     - Hold bench bw_mhz and pm_deg at tt, ss and ff, ``tests/test_hold_bench.py``,
       ``doc/notes/hold-bandwidth-after-move.md``
   * - 3
     - At tt, N = 20, the logic's own cold start sets band 5 and trim 19, while the loop bench ran band 6 and trim
       15 from the curves, so the tt loop rows were judged at 0.739 V where the chip locks at 0.922 V.
     - Typical lock row judged off the chip's operating point
     - The loop bench closes the Verilator-built logic around the model on its own ring runs and runs the loop in
       the band and at the trim that the cold start sets. It prints both pairs of codes.
     - Loop bench at tt, ss and ff, ``tests/test_loop_bench.py``, ``doc/notes/loop-cold-start-codes.md``
   * - 4
     - The pump bench divided each boosted lead's raw charge by its current times its lead, so the aligned boosted
       pair's -6.5 to -7.6 fC read as a gain split (boost_up 0.891, boost_dn 1.095 at ss) and the model got no
       boosted offset.
     - Budget missed without a record; acquisition modelled with the wrong error
     - The boosted pump has a deck of its own with an aligned pair. The boosted fractions are taken net of that
       pair from the first pair after boost rises, and the model adds the pair's charge once a cycle in boost.
     - Blocks bench pump_boost_min_pct, ``tests/test_pump_pulses.py``, ``tests/test_model.py``,
       ``doc/notes/charge_pump-boost-offset.md``
   * - 5
     - A fresh-clone CI run took 55 minutes on 8 cores and about 356 CPU minutes of ngspice. On a 2-core machine
       it would pass CI's 120-minute limit.
     - Landing at risk
     - The ring runs load the divider output with the divider's control cell and first 2/3 cell, the loop bench's
       open and transistor runs run at 10 ps with short search tries, the boosted pump has a short deck, and the
       hold bench runs no divider restarts and only the bands that a calibration asks for. Each change was adopted
       on a before-and-after run at one corner.
     - bench_cpu_min of every bench, ``doc/notes/bench-time.md``
   * - 6
     - Calibrated at 125 C and 1.71 V and run at -40 C and 1.89 V, Icp rises 1.105 times and the ring's gain about
       1.33 times, so the crossover lands near 2.82 MHz. No budget bounded the product of the two.
     - Own rows fail as planned
     - Icp times the ring's gain at the lock point must change by under 25 % either way between the two extremes
       at a fixed code. The hold bench prints that factor for every N and direction.
     - Hold bench gain_factor at tt, ss and ff
   * - 7
     - Open tries of 4 reference cycles cannot apply the ten-cycle 0.02 % rule, because a start-up creep reads
       about 0.12 % differently over cycles 2 to 4 than over ten cycles.
     - Transistor run may not start in lock
     - The tries serve the search only, and the chosen point is confirmed by a 12-cycle open run judged on its
       last 10, whose saved state starts the transistor runs. The tries now run the ring alone from its operating
       point, which also gives the model a ring gain that agrees with the ring curve.
     - Loop bench open run at tt, ss and ff, ``doc/notes/loop-bench-time.md``, ``doc/notes/loop-open-tries-ring.md``
