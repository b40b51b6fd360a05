Closing the loop
================

The loop was first closed on behavioural stand-ins of every leaf cell, and the cells were then replaced by their
transistor schematics a few at a time, with the loop locked after every step. The stand-ins kept the ports of the
cells. The ring and divider stand-ins were XSPICE models (``d_osc`` with eight band tables, ``d_fdiv`` behind a
restart gate). Of the stand-ins, only those of the clock buffer and divider are kept (``benches/behavioural``),
and the settling run of the present bench uses them with a table of the ring's fitted curve.

The table below was made by an earlier form of the loop bench, whose options for the settling time and for the
cells on stand-ins no longer exist. Each row was one run of the command below at the typical corner, N = 20, from
the vmid preset with a 2 ns phase error, boosted for the first 64 reference cycles. The command is kept as the
record of those runs and is no longer available::

    python3 benches/loop.py --corner tt --settle-us 2.5 --behavioural CELLS    # earlier form, no longer available

The figures are over the last 20 reference cycles. The spur is the schematic figure, since the PFD and pump are not
drawn yet. That form of the bench took the settling time in microseconds, and its last 21 cycles ran at 20 ps
rather than 5 ps, as the note "Fine stretch ran at the settling step" records. These runs were made before the
estimated wire loads were added inside the cells, and the ring schematic changed between the last two rows, so
the table is history and the present figures are those of the datasheet.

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
``soncorepll.model.calibrate``, reads the band and trim that the logic's own cold start sets by closing the
Verilator-built logic around the model on its own ring runs, and then closes the loop at N = 20 in that band and
at that trim, in the two-run form of the specification. A lock
run with every cell on transistors, settled and then judged at 200 steps a VCO cycle, took 14 to 21 CPU minutes
at 50 steps a cycle alone, so it would not fit a third of the bench's 45-minute limit on a machine 1.6 times
slower. The settling run therefore replaces the ring, the clock buffer and the divider with stand-ins fitted to
the bench's own ring runs, and ten reference cycles on transistors alone show the count and the correction. Every
figure names the run that gives it.

The bench writes into ``build/loop/CORNER``, or into the folder given with ``--dir``. Under ``signoff sim`` and
``signoff run`` it takes the models from ``$SIGNOFF_HEADER`` and the netlists from ``$SIGNOFF_NETLIST``. Outside
them it reads ``build/header/CORNER.spice``, ``build/xschem`` and ``build/logic/libpll_ctrl.so``, which
``make netlists headers logic`` builds. It prints each figure as ``name = value``, and exits non-zero with a line
``loop: FAILED: reason`` when a simulation or a measurement fails.

.. list-table:: Options of the loop bench
   :header-rows: 1

   * - Option
     - Default
     - Effect
   * - ``--corner``
     - ``$SIGNOFF_CORNER``, else tt
     - Corner of the models, supply and temperature (tt, ss or ff)
   * - ``--dir``
     - ``$SIGNOFF_DIR``, else ``build/loop/CORNER``
     - Run folder
   * - ``--cycles``
     - 130
     - Compared reference cycles of the settling run, at least the 64 boosted, 20 fine and 20 judged cycles
   * - ``--require-lock``
     - off
     - Exit non-zero with ``loop: FAILED: the loop is not locked (locked = 0)`` when the judged figure locked is
       0. ``make lock`` sets it. Without it the bench exits 0 whenever its runs and measurements succeed, and
       the sign-off judges the figures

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
   * - ``ring_bandB_runK``, ``guess_*``
     - The ring in band B with the real bias cell, loaded by the clock buffer and the divider's control cell and
       first 2/3 cell, vctrl held at the levels that the calibration (vmid, then five levels from vlow to vhigh)
       or the logic's cold start asks for. Each level starts from its operating point, reached from the saved
       start in ``guess_*``, and is counted after 15 ns
     - 25 ps
   * - ``pump``
     - UP and DN current at the chosen trim for vctrl from 0.55 V to 1.15 V, normal and boosted
     - none
   * - ``pulses``, ``boosted``
     - The delivered fraction of the normal pump near lock, from pairs led by 100 ps and 300 ps after three aligned
       pairs, and of the boosted pump, from pairs led by 2 ns from the first pair after boost rises, net of an
       aligned boosted pair, whose charge is the boosted offset
     - 10 ps, 20 ps
   * - ``open``
     - The lead-in of the open run. Every cell is on transistors from the operating point at the fitted lock
       voltage, with hold high. It gives the ring's rate at 20 ps between 30 and 88 ns, the divider's restart
       edge and the reference path's delay, and it saves its state at 115 ns
     - 20 ps
   * - ``open_tryK``
     - A try of the open run: the ring alone in the loop's band at the try's level, with the bias cell, the clock
       buffer and the ring runs' load (the divider's control cell and first 2/3 cell), from its operating point
       for 45 ns. Its rate is read on the divider output after 15 ns, as in the ring runs. Tries serve the search
       only
     - 10 ps
   * - ``open_confirmK``
     - The confirm run, as a try but twelve reference cycles long, judged over its last ten. Its saved state
       starts the transistor runs
     - 10 ps
   * - ``settling``, ``judged``
     - The settling run. The reference buffer, PFD, charge pump, loop filter and bias cell are on transistors.
       The ring is a table of its fitted band curve (``ring_stand_in.spice``, written by the bench), and the
       clock buffer and divider are the phase-domain stand-ins in ``benches/behavioural``. The run starts from
       the operating point at vmid, follows the sequence below, and ends with 40 cycles at the fine step in
       ``judged``, which continues from the state that ``settling`` saves. The last 20 of them are judged
     - 50 ps, then 10 ps
   * - ``shared``, ``stepped``, ``unstepped``
     - The transistor run, made twice. Every cell is on transistors for ten reference cycles, continued from the
       state of the confirm run. hold falls 0.5 ns after the start, and the first compared divided edge comes at
       the settled offset from its reference edge. In ``stepped`` the reference moves by 100 ps at its third
       compared edge, toward the settled offset, and in ``unstepped`` it does not. Both continue ``shared``, which
       runs up to 2 ns before the earlier of the two third edges
     - 10 ps

The pump and pulse runs and the tries go beside the lead-in. The settling run's stretch up to its judged cycles then
runs beside the confirm run, and its judged cycles run beside the two transistor runs, so at most four ngspice
processes run at once.

Open run
--------

The open run sets vctrl and C1's plate where the held transistor ring, with the divider as its load, runs within
0.02 % of 20 x 50 MHz over the last ten reference cycles of a twelve-cycle confirm run, at the transistor run's
10 ps step. The ring's rate depends on the step (the note "Ring runs faster at the fine step") and keeps creeping
for hundreds of nanoseconds after its operating point, so a rate taken at 20 ps or early in the run does not say
where the transistor run starts. The lead-in from the operating point runs at 20 ps, because the rate is taken only
in the confirm run that follows it.

The search runs the ring alone, which costs about a fifteenth of a try on every transistor. The first two tries run
side by side, 0.02 % of the rate below and above the level where the bench's ring curve crosses 1 GHz, and later
tries are secant steps, until one lies within 0.02 % or two bracket the rate. The confirm run is placed where the
line through the two nearest tries meets 1 GHz. The ring alone reads 122 ppm above the confirm run at tt, 156 ppm
below at ss and 128 ppm above at ff (see the note "Open tries on the ring alone"), because the divider's control
cell stays in one state there, where the loop's cycles through its states. A confirm run that misses 0.02 %
corrects the search's aim by the difference it read, and the search goes on, for at most three confirm runs. The
bench prints the number of tries, the chosen level and its rate error in ppm, and the ring gain through the tries.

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
     - The 20 judged cycles at 10 ps, after 20 more at that step

The phase error at the close is the restart's own (1558 to 1819 ps). Lock is judged on the last 20 reference
cycles: exactly 20 divided edges, each within 200 ps of its reference edge, and a phase error that moves by less
than 20 ps. The static phase error, the TIE and the spur are taken over the same cycles. The stand-in ring's edges
are where N times the divided clock's phase since the restart crosses a whole cycle.

Transistor runs
---------------

The transistor runs start from the confirm run with the first compared divided edge at the settled offset,
the mean phase error over the last ten cycles of the settling stretch (``stretch_offset_ps``). The reference moves
by 100 ps at the third compared edge in the direction of that offset (``reference_step_ps``), so the stepped
error stays near the middle of the lock window. The two runs are identical up to that edge, and their difference
removes what both share: the start's own error, the static phase error and the ring's creep.

The stepped run must count exactly ten divided edges in the ten reference periods centred on its compared edges,
exactly 20 clk_out edges in each of the ten divided periods from the first compared divided edge to the last,
and keep each of its eleven compared divided edges within 200 ps of its reference edge
(``transistor_worst_ps``). C1's plate in the stepped run less the plate in the unstepped run, from 2 ns before the
step's edge to 2 ns before the last compared edge (``plate_move_mv``), must have the sign of the step in the phase
error (``transistor_corrected``) and be at least half of the model's move over the same cycles
(``plate_move_ratio``). The loop is reported locked when the settling run settles and the transistor runs pass
all of these. The supply power is taken over the ten cycles of the unstepped run.

Model agreement
---------------

``step_error_pct`` compares the model with the difference of the two transistor runs. The model's corner holds the
bench's taps, pump table at the trim, delivered fractions and R1, C1, C2 and R1b, and its ring is the straight line
through the confirm run's rate with the gain of the tries, so the model takes its ring rate and gain from the open
run and never from the cycles that it is compared with. The model runs twice from the unstepped run's first
compared error, with vctrl and C1's plate where the transistor runs had the plate 2 ns before that edge. In one
run the ring's rate is scaled for the period before the third edge so that every later divided edge moves by the
same 100 ps against the reference. The figure is 100 times the largest difference between the model's difference
and the transistors' difference over the eleven compared edges, over the largest transistor difference.
``step_difference.txt`` holds both.

The model starts both runs from the same state because it never pumps the DN pulse that began before its close
(the note "Model start before the reference step"). Both model runs lose the same pulse, so the difference keeps
none of it.

``settling_step_error_pct`` compares ``soncorepll.model.acquisition`` with the settling run over all 130 compared
cycles, from the close through the boosted cycles to the end, and is printed apart. Its corner is built from the
bench's band curve, and it runs the same sequence from vmid with the restart's phase error. The ring and divider of
the settling run are the model's own curve and integrator, so this figure tests only the model's pump, PFD and
filter against transistors. ``step_response.txt`` holds both.

Results
-------

The present figures come from the loop bench at tt, ss and ff in the fresh-clone CI run started at 01:44 UTC on 24
December (commit b60ce92), with the other benches of the sign-off beside it on 8 cores. The datasheet's
electrical characteristics give the judged rows.

.. list-table:: Loop bench in the CI run started at 01:44 UTC on 24 December
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band and trim of the logic's cold start (the curves' band and trim)
     - 5, 19 (6, 15)
     - 7, 19 (7, 19)
     - 3, 16 (3, 16)
   * - Pump current up and down at that trim
     - 23.6, 23.6 uA
     - 18.8, 18.7 uA
     - 25.0, 24.9 uA
   * - Charge line: slope over the static Icp, cycles, rms residual
     - 106.8 %, 20, 0.013 fC
     - 107.1 %, 20, 0.022 fC
     - 105.8 %, 20, 0.012 fC
   * - Static phase error of the transistor runs (spe_ps)
     - 33.4 ps
     - 70.9 ps
     - 22.0 ps
   * - Static phase error of the settling run (settling_spe_ps)
     - 23.1 ps
     - 56.6 ps
     - 16.6 ps
   * - Open run: tries of the ring alone, confirm runs, rate error, ring gain
     - 3, 1, -119 ppm, 820 MHz/V
     - 3, 1, +158 ppm, 878 MHz/V
     - 3, 1, -122 ppm, 903 MHz/V
   * - Stepped run: divided edges, ring edges in each period, worst edge
     - 10, 20, 62.3 ps
     - 10, 20, 72.0 ps
     - 10, 20, 79.5 ps
   * - Plate move of the difference, and the model's
     - 0.337, 0.313 mV
     - 0.260, 0.233 mV
     - 0.371, 0.352 mV
   * - step_error_pct (difference of the transistor runs)
     - 7.8 %
     - 10.1 %
     - 5.6 %
   * - settling_step_error_pct
     - 3.7 %
     - 4.9 %
     - 4.0 %
   * - CPU and wall minutes of the bench
     - 22.5, 19.1
     - 21.5, 18.1
     - 24.3, 20.8

The table after it is the record of the bench's first form of the two runs. Its figures come from
``python3 benches/loop.py --corner CORNER --dir build/loop_CORNER``, one corner at a time on the schematic
netlists, with other simulations sharing the machine's 8 cores. The tt run started at 20:47 UTC, the ss run at
21:04 UTC and the ff run at 21:18 UTC on 22 December. The pump in these netlists still delivered only 0.60 to 0.82
of its static current near lock, and the ring's off band plates still floated.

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
   * - Fitted lock voltage and the fit's slope there
     - 0.914 V, 828 MHz/V
     - 0.726 V, 910 MHz/V
     - 0.895 V, 912 MHz/V
   * - Lead-in ring at 20 ps, and its offset from the fit
     - 1001.1 MHz, 0.11 %
     - 1003.2 MHz, 0.32 %
     - 1000.5 MHz, 0.05 %
   * - Open run: tries, chosen vctrl, rate error
     - 2, 0.9111 V, +133 ppm
     - 3, 0.7196 V, +1 ppm
     - 3, 0.8934 V, -1 ppm
   * - Open run: ring gain, and the two rates
     - 829.8 MHz/V (1000.133 and 999.732 MHz)
     - 897.0 MHz/V (1000.001 and 1000.988 MHz)
     - 913.2 MHz/V (999.999 and 999.643 MHz)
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
     - -63.5 dBc
   * - Stretch offset, reference step
     - -18.5 ps, -100 ps
     - -110.7 ps, -100 ps
     - -4.1 ps, -100 ps
   * - Stepped run: count, ring edges per divided period, worst error
     - 10, 20 to 20, 73.2 ps
     - 10, 20 to 20, 169.2 ps
     - 10, 20 to 20, 97.5 ps
   * - Unstepped run: first and last error
     - -20.4 ps, -60.1 ps
     - -118.3 ps, -180.9 ps
     - -4.0 ps, -12.2 ps
   * - Stepped run: last error
     - -66.0 ps
     - -169.2 ps
     - -22.6 ps
   * - Plate move of the difference, the model's, ratio
     - +0.307 mV, +0.288 mV, 1.07
     - +0.196 mV, +0.180 mV, 1.09
     - +0.355 mV, +0.337 mV, 1.05
   * - step_error_pct (difference of the transistor runs)
     - 5.1
     - 4.6
     - 4.0
   * - settling_step_error_pct
     - 8.1
     - 18.6
     - 5.3
   * - Locked
     - yes
     - yes
     - yes
   * - Power over the unstepped run
     - 2.88 mW
     - 2.42 mW
     - 3.30 mW
   * - CPU time of the open, settling and transistor runs
     - 14.8, 8.1, 11.6 min
     - 11.3, 6.0, 6.2 min
     - 11.8, 5.4, 8.6 min
   * - CPU time and wall time of the whole bench
     - 37.5 min, 16.4 min
     - 24.9 min, 11.5 min
     - 27.7 min, 13.6 min

At every corner the difference of the two transistor runs follows the model's response to the same step within
4.0 to 5.1 % of the step, and the difference moves C1's plate by 1.05 to 1.09 times the model's move. The
transistor ring keeps speeding up after the open run, so the unstepped run's error drifts by -8 ps (ff) to -63 ps
(ss) over its ten cycles. This drift, the start's own error and the static phase error all cancel in the
difference. At ss the drift and the static phase error add, and the stepped run's worst edge comes within 31 ps
of the window's edge.

The runs in the table placed their first pair of tries for a fixed speed-up of 0.12 %. The ring ran 0.12 % (tt),
0.23 % (ss) and 0.07 % (ff) faster in the tries than the lead-in's rate said, so ss and ff needed a secant try,
which then came within 1 ppm. With the speed-up taken from the lead-in's offset, a second ss run (started at
21:34 UTC, on a machine loaded to about 14 processes on its 8 cores) placed its first try within 19 ppm. It
gave step_error_pct 4.7, a plate ratio of 1.09 and a worst stepped edge of 171.3 ps, and took 28.9 CPU minutes
and 14.7 minutes of wall time.

Once the ring's off band plates got their mid-supply level, the lead-in's rate at 20 ps agreed with the fine step
to within 0.011 % (tt), 0.029 % (ss) and 0.034 % (ff), with no relation to the lead-in's offset from the fit (runs
started at 07:19 and 07:42 UTC on 23 December). The old guess then sat 430 to 1470 ppm off and every corner
needed a secant try. The first pair is now placed for a fixed speed-up of 0.025 %, and in the runs started at
07:55 UTC it bracketed 1 GHz at every corner, with the chosen try at +59 ppm (tt), -172 ppm (ss) and -150 ppm
(ff), inside the 200 ppm tolerance.

The bench's wall time of 11.5 to 16.4 minutes is over its target of about 11 minutes on this machine. The open
tries and the transistor runs each take ten reference cycles at 5 ps with every cell on transistors, 3.3 to 6.9
minutes of one core each on this machine depending on its load, and they must follow one another. A secant try
adds one more such stretch.
