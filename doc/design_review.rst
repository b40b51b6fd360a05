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
     - Pending: blocks bench (trim code, bw_mhz, pm_deg at every corner and N)
   * - 2
     - A trim of Icp Kvco / (N Ctot) ignores R1, which moves with the resistor corner, so ss crosses at 2.4 MHz
       with about 49 degrees and ff at 1.4 MHz.
     - Misses phase margin or bandwidth
     - iref is a vdd ladder tap forced across a res_high_po of R1's width (bias cell), so Icp R1 is a resistor
       ratio times the code. The two counts use taps of the same supply.
     - Pending: blocks bench at ss and ff for every N, crossings run with passives against transistors
   * - 3
     - Calling the closed-loop -3 dB frequency the bandwidth gives 2.95 MHz at typical, above 2.8 MHz.
     - Misses bandwidth as worded
     - The bandwidth is the unity-gain crossover of the open-loop gain. The model prints the -3 dB frequency
       beside it.
     - Pending: model unit test (2.0 MHz crossover, about 62 degrees)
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
     - Pending: logic bench (railed 0.5 % slow with no false lock, target at a band edge)
   * - 7
     - A count window launched just after the rising reference edge changes inside the synchroniser's aperture
       when div_clk is aligned to it, so a locked loop can count 31 or 33.
     - False loss of lock
     - The window opens and closes on the falling reference edge, 10 ns from the aligned edges.
     - Pending: logic bench with div_clk swept over one reference period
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
     - CPU and wall times of the loop bench in the README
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
     - Pending: model case with temperature moving over the whole range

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
     - A band is accepted when the trim counts bracket the target (c1 <= 256 <= c2), and band 000 is counted
       whenever it is the search result. The rule is in the datasheet's calibration section.
     - Pending: logic bench with the target at each band's ends
   * - 4
     - The model takes one average gain per band, so bw_mhz returns the trim's own 2 MHz, while a curved band
       locks where its slope is lower (1.2 MHz against 1.4 MHz in the worked case).
     - Bandwidth row met by construction
     - The model takes each band's simulated frequency against vctrl, the trim counts come from that curve, and
       bw_mhz and pm_deg use the slope at the lock voltage for each N.
     - Pending: phase-domain model
