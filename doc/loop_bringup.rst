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

``python3 benches/loop.py --corner CORNER`` measures the parts that the model needs, calibrates the ring through
``soncorepll.model.calibrate``, and then closes the loop at N = 20 in the two-run form of the specification. A lock
run with every cell on transistors, settled and then judged at 200 steps a VCO cycle, took 14 to 21 CPU minutes
at 50 steps a cycle alone, so it would not fit a third of the bench's 45-minute limit on a machine 1.6 times
slower. The settling run therefore replaces the ring, the clock buffer and the divider with stand-ins fitted to
the bench's own ring runs, and ten reference cycles on transistors alone show the count and the correction. Every
figure names the run that gives it.

The bench writes into ``build/loop/CORNER``, or into the folder given with ``--dir``. Under ``signoff sim`` and
``signoff run`` it takes the models from ``$SIGNOFF_HEADER`` and the netlists from ``$SIGNOFF_NETLIST``.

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
     - The ring in band B with the real bias cell, loaded by the clock buffer and the divider, vctrl held at vmid
       or at five levels from vlow to vhigh. Each level starts from its operating point and is counted after it
       has settled
     - 12 ps
   * - ``pump``
     - UP and DN current at the chosen trim for vctrl from 0.55 V to 1.15 V, normal and boosted
     - none
   * - ``pulses``
     - The delivered fraction of the normal pump near lock, from pairs led by 100 ps and 300 ps after six aligned
       pairs, and of the boosted pump, from pairs led by 1 ns and 2 ns
     - 10 ps
   * - ``open``
     - Every cell on transistors from the operating point at the fitted lock voltage, with hold high. It gives
       the ring's own rate between 30 and 88 ns, the divider's restart edge and the next divided edge, and it
       saves its state at 135 ns
     - 20 ps
   * - ``settling``, ``judged``
     - The settling run. The reference buffer, PFD, charge pump, loop filter and bias cell are on transistors.
       The ring is a table of its fitted band curve (``ring_stand_in.spice``, written by the bench), and the
       clock buffer and divider are the phase-domain stand-ins in ``benches/behavioural``. The run starts from
       the operating point at vmid, follows the sequence below, and ends with the 20 judged cycles at the fine
       step in ``judged``, which continues from the state that ``settling`` saves
     - 20 ps, then 5 ps
   * - ``transistors``
     - Ten reference cycles with every cell on transistors, continued from the ``open`` state. hold falls at
       135.5 ns, and the reference edges are placed so that the first compared divided edge comes about 40 to
       50 ps late
     - 5 ps

The settling run and the transistor run start together on two threads, one ngspice process each, after the
``open`` run.

Sequence of the settling run
----------------------------

The controls change 1.1 ns after the reference edge that clocks them in pll_ctrl, because the reference reaches
the PFD 0.70 to 0.80 ns after the source edge.

.. list-table::
   :header-rows: 1

   * - Reference edge (time)
     - Event
   * - 0 (10 ns)
     - vctrl and C1's plate start at vmid, with preset_mid and hold asserted
   * - 2 (50 ns)
     - sync and boost rise
   * - 4 (90 ns)
     - sync, hold and preset_mid fall
   * - 5 (110 ns)
     - The divider restarts, its first edge as late as the transistor divider's in the ``open`` run
   * - 66 (1330 ns)
     - boost falls, after 64 boosted edges
   * - 115 to 135
     - The 20 judged cycles at 5 ps

The phase error at the close is the restart's own (1558 to 1819 ps). Lock is judged on the last 20 reference
cycles: exactly 20 divided edges, each within 200 ps of its reference edge, and a phase error that moves by less
than 20 ps. The static phase error, the TIE and the spur are taken over the same cycles. The stand-in ring's edges
are where N times the divided clock's phase since the restart crosses a whole cycle.

The loop is reported locked when the settling run settles, the transistor run counts exactly 10 divided edges
in its 10 cycles with exactly 20 ring edges in each divided period, and the mean excess of its phase error over
the settled one moves C1's plate the way that corrects it. A mean excess under 5 ps cannot be judged and stops the
bench with an error. The supply power is taken over the ten transistor cycles.

Model agreement
---------------

``step_error_pct`` compares ``soncorepll.model.acquisition`` with the settling run over all 130 compared cycles,
from the close through the boosted cycles to the end. The model's corner is built from the bench's own figures
(taps, band curve, pump table at the trim, delivered fractions, R1, C1, C2 and R1b, and the restart lag), and it
runs the same sequence from vmid with the restart's phase error. The figure is 100 times the largest difference
between the two phase errors over the largest phase error of the settling run. ``step_response.txt`` holds both.
Because the ring and divider of the settling run are fitted stand-ins, this figure tests the model's pump, PFD and
filter against transistors, and the ring only through its fitted curve.

``transistor_step_error_pct`` compares the model with the ten transistor cycles in the same way, with the ring's
rate over its fitted curve taken in the first compared cycle (``transistor_ring_scale``) and the settled phase
error added as an offset. ``transistor_errors.txt`` holds both.

Results
-------

The figures below come from ``python3 benches/loop.py --corner CORNER --dir DIR`` started at 15:24 UTC on the
schematic netlists of that time, the three corners side by side (six ngspice processes on 8 cores).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, trim (counts c1, c2)
     - 5, 12 (93, 144)
     - 7, 11 (110, 160)
     - 3, 10 (96, 154)
   * - Ring gain between vlow and vhigh
     - 836 MHz/V
     - 862 MHz/V
     - 901 MHz/V
   * - Fitted lock voltage
     - 0.914 V
     - 0.726 V
     - 0.895 V
   * - Held ring in the ``open`` run, and its offset from the fit
     - 1001.1 MHz, 0.11 %
     - 1003.2 MHz, 0.32 %
     - 1000.5 MHz, 0.05 %
   * - Restart lag
     - 1665 ps
     - 1822 ps
     - 1560 ps
   * - Settled, worst error and drift over the judged cycles
     - yes, 16.8 ps, 3.2 ps
     - yes, 105.3 ps, 8.6 ps
     - yes, 2.7 ps, 5.0 ps
   * - Static phase error
     - -14.3 ps
     - -99.7 ps
     - +1.2 ps
   * - TIE peak to peak
     - 4.3 ps
     - 11.2 ps
     - 5.8 ps
   * - Spur, schematic
     - -59.5 dBc
     - -59.6 dBc
     - -63.6 dBc
   * - step_error_pct
     - 8.1
     - 18.6
     - 5.3
   * - Transistor run: count, ring edges per divided period
     - 10, 20
     - 10, 20
     - 10, 20
   * - Transistor run: first and last error, plate move
     - 38 ps, -235 ps, -0.64 mV
     - 34 ps, -703 ps, -0.91 mV
     - 41 ps, -106 ps, -0.37 mV
   * - Delivered fraction up, dn near lock
     - 0.806, 0.670
     - 0.780, 0.600
     - 0.815, 0.676
   * - transistor_ring_scale, transistor_step_error_pct
     - 1.0021, 16.9
     - 1.0050, 14.5
     - 1.0011, 15.3
   * - Power over the transistor cycles
     - 2.88 mW
     - 2.43 mW
     - 3.30 mW
   * - CPU time of the ``open``, ``settling`` and ``transistors`` runs
     - 0.7, 5.5, 3.9 min
     - 0.6, 6.1, 3.8 min
     - 0.9, 5.7, 4.0 min
   * - CPU time and wall time of the whole bench
     - 11.6 min, 7.7 min
     - 11.9 min, 8.0 min
     - 12.2 min, 8.1 min

In the transistor run the ring runs 0.11 to 0.50 % faster than the fitted curve, so its phase error ramps
negative and the loop pulls C1's plate down. The ring runs faster there than in the ``open`` run because the
``open`` run steps at 20 ps and the transistor run at 5 ps, as the note "Ring runs faster at the fine step"
records, and because the ring's rate was still rising slowly at the end of the ``open`` run. It keeps rising by
0.2 to 1.3 MHz over the ten cycles, which the model does not follow, as the note "Pump gain near lock" records.
