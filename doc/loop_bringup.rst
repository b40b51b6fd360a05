Closing the loop
================

The loop was first closed on behavioural stand-ins of every leaf cell (``benches/behavioural``), and the cells
were then replaced by their transistor schematics a few at a time, with the loop locked after every step. The
stand-ins keep the ports of the cells. The ring and divider stand-ins are XSPICE models (``d_osc`` with eight band
tables, ``d_fdiv`` behind a restart gate), and they serve as the behavioural oscillator and dividers of the
two-run form if the transistor lock run ever exceeds its time.

Each row below is one run of ``python3 benches/loop.py --corner tt --settle-us 2.5 --behavioural CELLS`` at the
typical corner, N = 20, from the vmid preset with a 2 ns phase error, boosted for the first 64 reference cycles.
The figures are over the last 20 reference cycles. The spur is the schematic figure, since the PFD and pump are not
drawn yet. That version of the bench took the settling time in microseconds, and its last 21 cycles ran at 20 ps
rather than 5 ps, as the note "Fine stretch ran at the settling step" records. These runs were made before the estimated wire loads were added inside the cells, and the ring
schematic changed between the last two rows, so the final figures are those of the sign-off run in the README.

.. list-table::
   :header-rows: 1

   * - Cells on transistors
     - Locked
     - Static phase error (ps)
     - TIE p-p (ps)
     - Spur, schematic (dBc)
     - Power (mW)
     - Lock run CPU (min)
   * - none
     - yes
     - 79.5
     - 19.1
     - -53.9
     - 0.36
     - 7.8
   * - bias, loop_filter
     - yes
     - 79.6
     - 19.8
     - -50.7
     - 0.52
     - 10.8
   * - and ref_buffer, pfd, clock_buffer
     - yes
     - 9.5
     - 2.4
     - -80.8
     - 1.52
     - 23.9
   * - and charge_pump
     - yes
     - 41.3
     - 4.3
     - -49.2
     - 1.63
     - 28.6
   * - and ring_vco
     - yes
     - 22.4
     - 6.0
     - -63.4
     - 2.51
     - 29.0
   * - and div23_cell, divider_control (all)
     - yes
     - 1.7
     - 2.4
     - -60.7
     - 3.12
     - 26.8

The stand-in PFD and clock buffer switch through XSPICE bridges with fixed 40 ps edges, which shows as the
80 ps static phase error and 19 ps of TIE in the first two rows. Those figures describe the stand-ins and not the
design. The power of the first rows excludes the cells still on stand-ins.

Running the loop bench
======================

``python3 benches/loop.py --corner CORNER`` calibrates the ring, measures the parts that the model comparison needs,
and then runs the whole transistor loop at N = 20 with every leaf cell from its schematic. It runs one ngspice
process at a time in its run folder (``build/loop/CORNER``, or the folder that you give with ``--dir``). Under
``signoff sim`` it takes the models and netlists that signoff supplies. The netlists are copied into ``netlists/``
of the run folder before the first run, so that every run of one bench reads the same nodes even while the
schematics are netlisted again.

Runs of one bench
-----------------

.. list-table::
   :header-rows: 1

   * - Run folder
     - Contents
     - Largest step
   * - ``taps``
     - Operating point of the bias ladder (vlow, vmid, vhigh), and R1, C1, C2 and R1b from the loop filter's
       admittance at 1 MHz and 100 MHz with boost off and on
     - none
   * - ``ring_bandB_mid``, ``ring_bandB_curve``
     - The ring in band B from an operating point, loaded by the clock buffer, the divider and the spine, with
       vctrl driven through 1 kohm and 1.52 pF. vctrl is held at vmid, or at five levels from vlow to vhigh, and
       each level is counted over 16 ns after it has settled
     - 12 ps
   * - ``pump``
     - UP and DN current at the chosen trim for vctrl from 0.55 V to 1.15 V, normal and boosted, each pump with its
       own bias cell
     - none
   * - ``pulses``
     - A normal and a boosted pump at the chosen trim, each with its own bias cell and loop filter, driven
       through kit buffers. The normal pump takes one 400 ps UP pulse and one 400 ps DN pulse. The boosted pump
       takes pairs with UP leading by 1 ns and 2 ns, then DN leading by as much, the lagging pulse 400 ps wide
     - 10 ps
   * - ``start``
     - Supply ramp, the pump's bias settling with preset_mid asserted, and the divider's sync, up to 552 ns, just
       before hold falls
     - 20 ps
   * - ``open``
     - From ``start`` with hold kept high, up to the first divided edge after the restart
     - 20 ps
   * - ``settle0``, ``settle1``, ...
     - From ``start``, hold falls with boost and the loop settles, each run continuing the last
     - 20 ps
   * - ``fine``
     - Only with ``--fine-cycles``, that many reference cycles after the last settling run
     - 5 ps

Band and trim come from ``soncorepll.model.calibrate``, the rule that the logic implements. Its count for a band
and tap is ``floor(f x cycles x 20 ns / 20)``, where f is the frequency of the bench's ring run. Every band and tap
is simulated once in a bench run. A request for vlow or vhigh runs the band's whole curve, which the model
comparison uses as well.

A run continues another from the node voltages that ``wrnodev`` writes at its end. The next run includes them as
``.ic`` lines without ``uic``, so its operating point only solves the device-internal nodes.

Sequence
--------

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0 to 20 ns
     - Supply ramp, with preset_mid, boost and hold asserted
   * - 485 to 545 ns
     - clk_out and vctrl are measured for the ring's rate in the loop
   * - 500 ns
     - sync rises
   * - 545 ns
     - sync falls and preset_mid is released
   * - 550 ns
     - The divider restarts on this reference edge
   * - 555 ns
     - hold falls, so the loop closes in boost
   * - 570 ns
     - First compared reference edge (cycle 0)
   * - Cycle 20
     - boost falls

The loop closes 535 ns after the supply ramp because the pump's bias lines (pbias, nbias, pbias_boost) need up to
374 ns to come within 10 mV of their final values, as the note "Model against transistors on the boosted
acquisition" records. The product never pulses the pump this early, because pll_ctrl holds 64 reference cycles in
its bias state and then calibrates. The whole stretch before the close runs at 20 ps. A run of its first 480 ns at
a 100 ps largest step saved 30 s of CPU time at tt but moved the restart's own first error from 2132 ps to 2863 ps,
because the ring's phase at the restart sets where its first divided edge falls within one VCO period.

The first phase error is the restart's own, which the ``open`` run measures. When it is smaller than 2 ns, the
reference edges from cycle 0 on are moved so that it becomes 2 ns with the same sign.

The loop settles in chunks. The first run stops after 48 compared cycles. The bench then applies the lock test to
the last 20 reference cycles with a drift limit of 15 ps, and runs 8 more cycles while the drift is above 30 ps and
4 more otherwise, until the test passes or 125 cycles have run (``--cycles``). The tighter drift limit keeps the
judged window clear of the limit, because the TIE of a settling loop follows its drift.

Lock is judged over the same 20 cycles: exactly 20 divided edges, each within 200 ps of its reference edge, and a
phase error that moves by less than 20 ps. Every divided edge is paired with the reference edge whose period,
centred on that edge, contains it. This keeps the count at 20 when the error changes sign inside the window. The
static phase error, the TIE, the spur and the power are taken over the same cycles. They run at the settling step
of 20 ps, which is 50 steps a VCO cycle rather than 200, and the bench prints a line that says so.
``judged_steps_per_cycle`` gives the least number of time steps in one 1 ns VCO period over these cycles.

If you pass ``--fine-cycles F`` (at least 20), the bench continues for F cycles at 5 ps after the loop has settled,
and every judged figure is taken over the last 20 of them instead. The loop must settle again first, because the
ring runs faster at the finer step. This stretch is off by default, because it does not fit the time budget, as the
note "Ring runs faster at the fine step" records.

Note that the calibration sequence of the logic keeps boost for 64 cycles, while the bench keeps it for 20, to hold
the lock run near its time budget. In runs with 64 boosted cycles (``--boost-cycles 64 --cycles 110 --fine-cycles
3``, schematic netlists of 01:45 UTC) the boosted loop was within 15 ps of its boosted offset by cycle 24 at tt
and ff, and within 40 ps by cycle 32 at ss. After boost fell the loop needed 22 to 39 more cycles before a
20-cycle window passed the lock test, because the boosted and the normal loop settle to offsets 60 to 130 ps
apart. Their settling runs alone took 18.4, 20.3 and 23.3 minutes of CPU time at ss, tt and ff.

Model agreement
---------------

The bench builds the model's corner from its own figures: the taps, the band's five-point curve, the pump table at
the trim (normal and boosted), the delivered fractions of the ``pulses`` run, R1, C1, C2 and R1b, and the
restart's own error. ``soncorepll.model.acquisition`` then runs the same sequence from the vctrl and the first
phase error of the transistor run, with the same number of boosted cycles and the measured ring_scale.
``step_error_pct`` is 100 times the largest difference between the model's and the transistors' phase error over
the cycles from the close to the end of the run, divided by the largest transistor phase error. Both phase errors
are taken at the reference edges. ``step_response.txt`` in the run folder holds both.

The delivered fraction of a single pulse is its charge into the filter over the static current at vmid times
400 ps. For a boosted pair it is the net charge over the boosted current of the leading leg times the lead, and the
bench takes the mean of the 1 ns and 2 ns leads. Each charge is taken from 1 ns before the pulse to 17 ns after it,
less the leakage seen just before. ring_scale is the rate of clk_out between 485 and 545 ns over the band curve's
rate at the mean vctrl of the same window. The bench prints both (``delivered_up``, ``delivered_dn``,
``delivered_boost_up``, ``delivered_boost_dn``, ``held_ring_mhz``, ``held_vctrl_v`` and ``ring_scale``).

Results
-------

The figures below come from ``python3 benches/loop.py --corner CORNER --dir DIR`` started at 04:30 UTC on the
schematic netlists of that time, the three corners side by side with other simulations on the machine (load average
up to 7.5 on 8 cores). Every corner locked. The judged figures are taken over the last 20 cycles at the settling
step, and the spur is the schematic figure. The ss run stopped before the model comparison, as the note "Loop closed
before the pump's bias settled" records, so its whole-bench CPU time is the one that ``/usr/bin/time`` gave.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, trim (counts c1, c2)
     - 5, 12 (93, 143)
     - 7, 12 (110, 158)
     - 3, 10 (96, 153)
   * - Ring gain between vlow and vhigh
     - 819 MHz/V
     - 833 MHz/V
     - 892 MHz/V
   * - Delivered fraction up, dn, boost_up, boost_dn
     - 0.696, 0.783, 0.855, 0.816
     - 0.703, 0.771, 0.830, 0.800
     - 0.711, 0.764, 0.874, 0.816
   * - ring_scale
     - 1.0188
     - 1.0306
     - 1.0109
   * - Restart's own first error, first error used
     - 2132 ps, 2133 ps
     - -86 ps, -1999 ps
     - 1057 ps, 2001 ps
   * - Compared cycles run
     - 60
     - 104
     - 48
   * - Locked, worst error, drift over the last 20 cycles
     - yes, 23.5 ps, 11.1 ps
     - yes, 121.7 ps, 12.0 ps
     - yes, 20.5 ps, 12.2 ps
   * - Static phase error
     - -20.7 ps
     - -114.8 ps
     - -15.6 ps
   * - TIE peak to peak
     - 12.0 ps
     - 13.3 ps
     - 12.3 ps
   * - Spur, schematic
     - -63.7 dBc
     - -67.0 dBc
     - -65.0 dBc
   * - Power
     - 2.88 mW
     - 2.43 mW
     - 3.30 mW
   * - step_error_pct
     - 11.4
     - 11.6 (see below)
     - 6.7
   * - Time points of the lock run
     - 93088
     - 134953
     - 85766
   * - CPU time of the lock run, of the whole bench
     - 14.4 min, 16.5 min
     - 20.8 min, 22.5 min
     - 15.0 min, 17.0 min

The ss run stopped before it printed step_error_pct, because the divided edge led the reference at the close
(-1999 ps) and the model gave no edge for the first cycle. The model now keeps that edge. The bench's own
comparison (``transistor_errors``, ``model_errors`` and ``measure.step_error_pct``), rerun on the stored waveforms
of that run with the mended model, gives 11.6 %.

Before the close was moved to 555 ns the bench closed 135 ns after its supply ramp, while the pump's bias lines
were still rising. The transistor error then grew for four cycles while the model corrected it at once, and the
agreement was 68 to 84 % (``doc/notes/model-acquisition-agreement.md``).
