soncorepll datasheet
====================

soncorepll multiplies a 50 MHz reference by N = 12 to 20 and gives one rail-to-rail clock of 600 MHz to 1 GHz
to the core clock spine. It runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. The analog core is
built from transistor-level xschem schematics of the SKY130 kit (sky130A), and the control logic ``pll_ctrl`` is
synthesisable SystemVerilog clocked by the reference. The logic brings the loop up, picks the oscillator band,
trims the pump current for the loop bandwidth and reports lock. No layout is drawn yet, so every transistor
figure on this sheet comes from the schematic netlists with junction areas and estimated wire loads.

Recommended operating conditions
--------------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage (vdd)
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Reference frequency (ref_in)
     -
     - 50
     -
     - MHz
   * - Reference source impedance, with edges of about 1 ns
     -
     - 50
     -
     - ohm
   * - Division ratio N, written to the N register
     - 12
     -
     - 20
     -
   * - Output frequency (clk_out), N x 50 MHz in steps of 50 MHz
     - 600
     -
     - 1000
     - MHz
   * - Output load, a sky130_fd_sc_hd__clkbuf_16 behind an estimated 1 mm of met3
     -
     - 150
     -
     - fF of wire

The process corners that are simulated are tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high)
and ff (1.89 V, -40 C, low).

Pins of the analog core
-----------------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - ref_in
     - input
     - 50 MHz reference, driven through 50 ohm with edges of about 1 ns
   * - clk_out
     - output
     - Gated core clock, low while out_enable is low
   * - ref_clk
     - output
     - Buffered reference for the control logic
   * - div_clk
     - output
     - Divided clock, one rising edge every N output cycles
   * - late
     - output
     - High for one sample period after UP stayed high about 1.5 ns past a reference edge, or DN past a divided edge
   * - n4..n0
     - input
     - Division ratio N (8 to 31 counted, 12 to 20 specified)
   * - band2..band0
     - input
     - Oscillator band, 000 slowest and 111 fastest
   * - trim4..trim0
     - input
     - Pump current, trim times about 1.25 uA at the typical corner, a fixed fraction of vdd over a resistor
   * - boost
     - input
     - Adds three times the pump current and switches R1b across R1
   * - preset_low, preset_mid, preset_high
     - input
     - Hold vctrl and C1's top plate at the ladder tap vlow, vmid or vhigh
   * - hold
     - input
     - Keeps both PFD flops in reset, so the loop is open
   * - sync
     - input
     - Stops the divider at the end of its cycle. It restarts on the reference edge after sync falls
   * - out_enable
     - input
     - Opens the core clock gate, retimed by two flops on the output clock
   * - enable
     - input
     - Starts the bias, pump and oscillator, and holds the clock gate's flops and latch in reset while low

Control logic
-------------

``pll_ctrl`` (``rtl/pll_ctrl.sv``, ``rtl/pll_ctrl_count.sv``) is clocked by ref_clk and holds an APB slave on the
same clock. Its only other clock is div_clk, which drives the edge counter. Reset is asserted asynchronously and
released on ref_clk.

.. list-table:: Ports of pll_ctrl
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_clk, rst_n
     - input
     - Buffered reference from the core, active-low reset
   * - div_clk, late
     - input
     - Divided clock and the detector's late flag, both from the core
   * - psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - input
     - APB request
   * - prdata[31:0], pready, pslverr
     - output
     - APB response. pready is always high
   * - enable, out_enable, hold, sync, boost, preset_low, preset_mid, preset_high, n[4:0], band[2:0], trim[4:0]
     - output
     - Controls of the analog core
   * - locked
     - output
     - Lock flag, as in STATUS

.. list-table:: Registers (32-bit words)
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Access
     - Reset
   * - 0x00
     - CTRL
     - 0 enable, 2 manual, 3 out_hold, 4 auto_recal
     - R/W
     - 0
   * -
     -
     - 1 start
     - W, reads 0
     - 0
   * - 0x04
     - N
     - 4:0 n, 12 to 20
     - R/W
     - 20
   * - 0x08
     - BAND
     - 2:0 band
     - R/W
     - 0
   * - 0x0C
     - TRIM
     - 4:0 trim
     - R/W
     - 16
   * - 0x10
     - STATUS
     - 0 locked, 2 cal_done, 3 busy
     - R
     - 0
   * -
     -
     - 1 loss_of_lock (sticky)
     - W1C
     - 0
   * - 0x14
     - CALFAIL
     - 0 cal_fail, 1 no_band, 2 trim_range, 3 count_timeout (cleared when a calibration starts)
     - R
     - 0

Writing enable from idle starts the sequence below. Writing start together with enable runs the calibration again
on a running loop, and a write of N while the loop is locked or after a failed calibration does the same. A start
written during the bias does not shorten it, and the calibration then runs once. Writing
enable low closes the output gate first, and enable to the core falls one cycle later. In manual mode the band and
trim come from BAND and TRIM, and a start skips the band search and trim. After an automatic calibration BAND and
TRIM read the band and code that it set. Writes to the read-only bits of STATUS and to CALFAIL are accepted and
ignored.

The logic is busy from the start of the bias to the end of the settle step (STATUS.busy). The following accesses
are answered with pslverr, and no register or output changes:

* a write of N outside 12 to 20
* a write of N, BAND or TRIM while busy
* in auto mode, a write of BAND or TRIM while the logic calibrates or tracks
* a read or write of an address that is not in the table, or not a multiple of 4

In manual mode a write of BAND or TRIM while the logic tracks is handled as a write of N. The lock flag and
out_enable drop, the band or trim then moves, and the loop settles and locks again through the preset and boost
steps. The n, band and trim outputs to the core change only while out_enable is low and the logic is not
tracking, so they never move under an open clock gate.

Calibration and lock
--------------------

The sequence counts reference cycles of 20 ns from the write that starts it. hold keeps the loop open during every
count. Counts are rising div_clk edges in a window that opens and closes on the falling edge of ref_clk.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - Action
   * - Bias
     - 64
     - enable rises and preset_mid holds vctrl at vmid, the bands' frequency centre
   * - Band search
     - 5 x 48
     - Each band bit from the top is tried, settled for 16 cycles and kept while a 32-cycle count stays at or below
       32. The result and its faster neighbour are then counted again, and the one whose count is nearer 32 is
       kept (the slower one on a tie)
   * - Trim
     - 2 x 160
     - vctrl is held at vlow, then vhigh, and each is settled for 32 cycles and counted for 128 (c1, c2)
   * - Preset
     - 32
     - preset_mid again, while the trim code is computed
   * - Boost
     - 64
     - boost and sync rise together. sync is held for two cycles, and hold and preset_mid fall with it, so the
       divider restarts on the next reference edge and the first pair that the detector compares is the
       restart's own pair
   * - Settle
     - 64
     - boost falls. The first lock window opens 8 cycles before the step ends
   * - Lock
     - 128
     - The lock flag rises after 128 cycles with no late pulse and four consecutive 32-cycle counts of exactly 32

The band is accepted when c1 <= 128 <= c2, so the target lies inside the vctrl window. Otherwise the neighbour on
the side of the target is tried once, with its own trim counts. The trim code is

    trim = round(KG[bin] / (4 (c2 - c1))), with bin = min(7, floor(8 (128 - c1) / (c2 - c1)))

where KG is a table of eight integers, 64 K g(x). K is the count difference at trim 16 that gives a 2 MHz
crossover on a straight tuning curve, and g(x) is the ratio of the chord across the window to the local slope at
the bin's centre, taken from the simulated curves of every band at tt, ss and ff. ``make table`` writes the table
into ``soncorepll/cal_table.py`` and ``rtl/pll_ctrl_table.svh`` from the corner files. Because the pump current
and the taps are both fixed fractions of vdd over resistors of the kit's res_high_po, the trimmed crossover does
not depend on resistor and capacitor corners, mobility, supply, band or N.

The calibration stops with cal_fail set and the loop held open when no band brackets the target after the retry
(no_band), when the trim code falls outside 1 to 31 (trim_range), or when a count window does not close because
div_clk has stopped (count_timeout). A late pulse or any window count other than 32 drops the lock flag at once
and sets the sticky loss_of_lock bit. A write of N while the logic tracks drops the lock flag, closes the output
gate and runs the band search, trim and boost again, or in manual mode the preset and boost. out_enable follows
the lock flag unless out_hold is set.

From the start write to the lock flag a cold start takes 913 cycles (18.26 us). The hand-back of each count to the
reference domain overlaps the next step's settling, so the retry adds 328 cycles (24.8 us in all).

Loop
----

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Pump current
     - trim times 1.25 uA at the typical corner (iref / 8 a code), with iref a ladder tap voltage over a res_high_po
   * - Filter
     - R1 = 14.0 kohm (res_high_po), C1 = 22.8 pF, C2 = 1.52 pF (cap_mim_m3_1)
   * - Zero, crossover, pole
     - 0.5 MHz, 2.0 MHz, 8.0 MHz at typical with a ring gain of 960 MHz/V and trim 16
   * - Phase margin
     - 61.9 degrees by the open-loop gain, 54.7 degrees with the detector's half-period sampling delay
   * - Boost
     - 4 Icp with R1b = 14.0 kohm across R1, crossover 4 MHz at the same phase margin
   * - vctrl window
     - vlow to vhigh, 0.598 to 1.076 V at tt, fixed fractions of vdd
   * - Bands
     - 8, each spanning plus or minus 17 to 24 % over the window

The loop bandwidth is the unity-gain crossover of the open-loop gain
Icp Kvco (1 + s R1 C1) / (2 pi N s^2 (C1 + C2)(1 + s R1 Cs)), with Cs = C1 C2 / (C1 + C2) and Kvco in rad/s/V.
The phase-domain model (``soncorepll.model``) takes each band's simulated frequency against vctrl at the corner,
R1, C1 and C2 of the filter's own simulation, and for Icp the charge that the pump delivers near lock per unit of
lead at the chosen trim code. That charge is measured with pulses every cycle and the bias lines free, from pairs
led by 100 and 300 ps on each side after three aligned pairs, at every code that a calibration picks, and a code
with no figure of its own is refused. The model computes the crossover and phase margin from the curve's slope at
the lock voltage for each N.

The boosted pump is pulsed in a deck of its own. Boost rises one reference period before the first pair, and the
deck holds pairs led by 2 ns on each side and one aligned pair. An aligned boosted pair leaves a net charge in the
filter (-6.3 to -12.0 fC over tt, ss and ff, more at higher codes), which is an offset and not a gain. The boosted
fractions are taken net of that pair, and the model adds the pair's charge to the filter once a cycle while boost
is high and the loop is closed.

The loop on transistors is shown in the two-run form, at N = 20 in the band and at the trim that pll_ctrl's own
cold start sets at the corner. The bench closes the Verilator-built logic around the model on its own ring runs to
read them, because near a tie of the counts the logic can keep another band than the curves give (band 5 and trim
19 at tt, where the curves give band 6 and trim 15). The settling run has the reference buffer, PFD, charge pump,
loop filter and bias cell on transistors, and the ring, clock buffer and divider as stand-ins fitted to the
bench's own ring runs at that corner. It runs the calibration's restart (preset at vmid, the divider's restart,
64 boosted edges) and settles for 130 reference cycles at a 50 ps step, the last 40 at 100 time steps a VCO
period. The open run holds every cell on transistors with hold high. Tries of the ring alone at 10 ps find where it
runs at 20 x 50 MHz, and a confirm run of twelve cycles sets vctrl and C1's plate where the ring,
with the divider as its load, runs within 0.02 % of that rate over its last ten cycles at the transistor run's
10 ps step. The transistor run is then made twice from the confirm run's state, once with the reference moved by
100 ps at its third edge, and both share their part before that edge. The
stepped run must count ten divided edges, 20 ring edges in each of the ten divided periods, and keep every edge
within 200 ps of its reference edge. The sign of the correction and the size of C1's plate move (at least half of
the model's) are judged on the difference of the two runs.

The static phase error is read from the two transistor runs, because the settling run's divider stand-in reaches
the PFD with a faster edge than the divider (117 ps against 174 to 231 ps), which moves the PFD's own offset. Each
cycle, from 2 ns before one reference edge to 2 ns before the next, gives the charge that reached the filter (C1
times the plate's move plus C2 times vctrl's move) against its phase error. spe_ps is the phase error at which the
straight line through those points gives zero charge, and its slope is the gain that the loop sees (105.8 to
107.8 % of the static Icp). The bench fails when fewer than 8 cycles or a residual above 0.1 fC stand behind the
line. The settling run's own figure is printed as settling_spe_ps.

The model agreement is ``step_error_pct = 100 max|d_model(k) - d_run(k)| / max|d_run(k)|``, where d(k) is the
difference in phase error (divided edge minus reference edge) between the stepped and the unstepped transistor runs
at reference edge k, and the model takes the ring's rate and gain from the open run. The settling run's own
comparison is printed apart as ``settling_step_error_pct``.

Temperature and supply
----------------------

One band and trim code must hold lock while the die moves over the whole temperature and supply range. The ring
runs from its own supply node, fed by a saturated pmos that copies its V-to-I current, so vdd reaches the stages
only through that source's output resistance. At band 5 and vctrl = 0.9 V the frequency moves by at most 1.1 % for
5 % of supply and by 0.7 % from -40 to 125 C (``benches/blocks/ring_sweep.py tt --drift 5 0.9``, ideal ibias). At
the ends of the vctrl window the temperature moves it by 2.7 to 3.5 %.

The hold bench calibrates at -40 C and 1.89 V, moves the die to 125 C and 1.71 V, and the reverse, with every band
simulated at both extremes, and reports how far the needed lock voltage stays inside the window (hold_margin_mv).
The taps and the filter are measured at each extreme, and the divider's restart lag is taken as 1 ns, because the
picks and margins did not move with lags of 0, 1 and 3 ns. Only the bands that a calibration at either extreme
asks for are simulated, and a calibration that asks for a band that was not simulated fails. A calibration that
fails at either extreme fails the bench. The margin is 48.0 mV at tt, 15.0 mV at ss and 22.2 mV at ff, each at N = 20 calibrated
cold and moved hot (``benches/hold.py``, schematic, CI run started at 01:44 UTC on 24 December). The bands are taken both as the ring's
curves pick them and as the logic's own cold start sets them, which can differ by one band near a tie of the counts.
vmid sits at 0.448 of vdd for this row (see the note Hold across temperature at ss). A drift beyond the window shows as
loss of lock, and auto_recal or the bring-up code then runs the calibration again.

The same bench gives the loop bandwidth and phase margin at the other extreme, with the calibration's band and trim
kept, the ring's curve there and the pump's static currents simulated there at that code. Its near-lock fractions
are simulated at every picked code at 125 C and 1.71 V, where single codes depart by up to 12 points from their
neighbours, and at -40 C and 1.89 V at the least, middle and most picked code, with the codes between interpolated
linearly in code (within 0.36 point of simulated values in the CI run started at 20:35 UTC on 23 December). The loop
does not hold its bandwidth range over the move. Calibrated cold and moved hot it crosses over at 1.29 to 1.51 MHz,
under 1.4 MHz for the upper values of N at every corner, and calibrated hot and moved cold at 2.42 to 2.99 MHz,
over 2.8 MHz at ff. The phase margin stays above 56 degrees. Icp times the ring's gain at the lock point changes by
0.55 to 1.61 over the move, where both limits need 0.71 to 1.40: the unit current follows the supply, and the lock
point moves along the ring's curve (hold bench at tt, ss and ff, runs started at 17:36 to 18:25 UTC on 23
December). Until this is mended, recalibrate after a large change of temperature or supply.

Electrical characteristics
--------------------------

Every figure below comes from the fresh-clone CI run started at 01:44 UTC on 24 December (commit b60ce92), in which
``signoff run`` ran the blocks, hold and loop benches at tt, ss and ff and the logic bench once, and the pfd and
charge_pump configurations at tt, ss and ff. Typ is the tt figure, and min and max are the extremes over the
three corners, with the corner that gives each. Where a row covers N = 12 to 20, the typical figure is the range
at tt, and the loops that the logic's own cold start sets are included. The transistor figures come from the
schematics (no layout is drawn yet), the others from the phase-domain model as the row says. Power is judged at
tt only, and the ss and ff figures are given for reference.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Parameter
     - Limit
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Bench
     - Status
   * - Lowest frequency of the slowest band (transistors)
     - at most 600
     - 311.8 (ss)
     - 412.9
     - 569.7 (ff)
     - MHz
     - blocks
     - met
   * - Highest frequency of the fastest band (transistors)
     - at least 1000
     - 1223.9 (ss)
     - 1562.6
     - 2013.0 (ff)
     - MHz
     - blocks
     - met
   * - Least overlap of two adjacent bands (transistors)
     - at least 10
     - 19.65 (ss)
     - 27.49
     - 33.64 (ff)
     - %
     - blocks
     - met
   * - Values of N from 12 to 20 that no band reaches (transistors)
     - 0
     - 0 (all)
     - 0
     - 0 (all)
     -
     - blocks
     - met
   * - Loop bandwidth after trim, N = 12 to 20 (model, delivered pump charge)
     - 1.4 to 2.8
     - 1.875 (ss, N = 12)
     - 1.912 to 1.986
     - 2.091 (ff, N = 17)
     - MHz
     - blocks
     - met
   * - Phase margin after trim, N = 12 to 20 (model)
     - at least 50
     - 60.25 (ss, N = 15)
     - 61.46
     - 61.46 (tt)
     - deg
     - blocks
     - met
   * - Integrated jitter, 10 kHz to 25 MHz, an estimate (model)
     - at most 12
     -
     -
     -
     - ps rms
     - blocks
     - not built (1)
   * - Cold start to the lock flag, band search and trim included (model and RTL)
     - at most 25
     - 18.26 (all)
     - 18.26
     - 18.26 (all)
     - us
     - blocks
     - met
   * - Lock of the transistor loop at 1 GHz, at typical and at every corner
     - locked
     - locked (all)
     - locked
     - locked (all)
     -
     - loop
     - met
   * - Reference spur at ss, extracted PFD and pump (transistors)
     - at most -32
     - -56.6 (ff)
     - -54.1
     - -50.8 (ss)
     - dBc
     - loop
     - not measured (schematic only) (2)
   * - Deterministic TIE, peak to peak over locked cycles (transistors)
     - at most 25
     - 1.86 (ff)
     - 1.99
     - 5.06 (ss)
     - ps
     - loop
     - met
   * - Static phase error of the locked loop, untrimmed (transistors)
     - at most 120
     - 22.0 (ff)
     - 33.4
     - 70.9 (ss)
     - ps
     - loop
     - met
   * - Static phase error of the PFD and pump under mismatch (transistors)
     - at most 120
     -
     -
     -
     - ps
     - pfdcp
     - not built (3)
   * - Supply power of the locked loop with its output load (transistors)
     - at most 14 at tt
     - 2.61 (ss)
     - 3.10
     - 3.55 (ff)
     - mW
     - loop
     - met
   * - Model against transistors on a 100 ps reference step
     - at most 20
     - 5.56 (ff)
     - 7.83
     - 10.08 (ss)
     - %
     - loop
     - met
   * - Failed checks of the logic bench, a failing calibration among its cases
     - 0
     -
     - 0
     -
     -
     - logic
     - met
   * - Lock flag asserted while the divided count was off
     - 0
     -
     - 0
     -
     - windows
     - logic
     - met
   * - Outputs of the logic unknown after reset (Icarus)
     - 0
     -
     - 0
     -
     -
     - logic
     - met
   * - Failed cases of the C bring-up code
     - 0
     -
     -
     -
     -
     - bringup
     - not built (4)
   * - Routing violations, setup and hold slack of the logic's flow
     - 0, at least 0 ns
     -
     -
     -
     -
     - flow
     - not built (4)

.. list-table:: Rows of the project
   :header-rows: 1

   * - Parameter
     - Limit
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Bench
     - Status
   * - Lock margin after a move across temperature and supply, worst N
     - at least 0
     - 15.0 (ss)
     - 48.0
     - 48.0 (tt)
     - mV
     - hold
     - met
   * - Bandwidth after a move across temperature and supply, every N
     - 1.4 to 2.8
     - 1.286 (ff)
     - 1.341 to 2.770
     - 2.986 (ff)
     - MHz
     - hold
     - missed (5)
   * - Phase margin after a move across temperature and supply
     - at least 50
     - 56.71 (ff)
     - 60.24 to 60.87
     - 61.47 (ss)
     - deg
     - hold
     - met
   * - Least delivery of either pump sign near lock, picked codes
     - at least 95
     - 97.91 (tt)
     - 97.91
     - 98.09 (ss, ff)
     - %
     - blocks
     - met
   * - Most delivery of either pump sign near lock, picked codes
     - at most 105
     - 99.13 (ff)
     - 99.36
     - 101.56 (ss)
     - %
     - blocks
     - met
   * - Static phase error of the PFD alone into the pump's inputs (schematic)
     - at most 120
     - 11.57 (ss)
     - 18.53
     - 23.23 (ff)
     - ps
     - pfd
     - met on the schematic (6)
   * - Static phase error of the pump alone (schematic)
     - at most 120
     - 17.86 (tt)
     - 17.86
     - 29.58 (ff)
     - ps
     - pump
     - met on the schematic (6)

Notes on the rows that are not met:

1. The phase-noise estimate (ring impulse sensitivity, device and pump noise shaped by the model) is not built
   yet, so the blocks bench prints no jitter_ps.
2. The PFD and charge pump are not drawn yet, and the loop bench gives no spur_dbc from their schematics. The
   figures in the row are its spur_schematic_dbc, which is not a sign-off figure.
3. The pfdcp bench (PFD and pump under mismatch) is not built yet.
4. The C bring-up code and the OpenROAD flow script for the logic are not built yet.
5. After a calibration at -40 C and 1.89 V moves to 125 C and 1.71 V the loop crosses over under 1.4 MHz for the
   upper values of N at every corner, and after the reverse move at up to 2.986 MHz at ff. Icp times the ring's
   gain changes by 0.55 to 1.61 over the move, against the 0.71 to 1.40 that both limits need. One attempt, a
   unit current taken from the beta multiplier instead of the supply ladder, moved the calibrated loop with
   temperature and was not adopted (the note "Bandwidth after a move between the extremes").
6. Neither block has a layout yet, so its row is met on the schematic only. The stretch goals (15 ps for the PFD,
   45 ps for the pump) are printed and gate nothing. The PFD misses its goal at tt and ff, because dn and dnb
   carry 23.3 um of gate in the pump against 6.2 um on up and upb.

The stretch rows of the specification (spur at most -36 dBc, jitter at most 9 ps) are not measured either.

Plots
-----

.. figure:: img/lock_transient_tt.png

   The settling run of the loop bench at tt: vctrl, and the phase error of each divided edge (divided edge
   minus reference edge). It comes from ``make lock`` on a copy of the tree without ``build``, started at
   03:06:59 UTC on 24 December, in band 5 at trim 19. The phase error sits near 100 ps while boosted and
   settles to -23 ps after boost falls at about 1.35 us.

.. figure:: img/tuning_tt.png

   The ring's frequency against vctrl in every band at tt, from ``soncorepll/corners/tt.json`` as written by
   the run started at 03:27 UTC on 24 December, ``python3 benches/blocks.py --corner tt --write soncorepll/corners/tt.json``
   (ring runs with the bias cell, loaded by the clock buffer and the divider's control cell and first 2/3
   cell). The vctrl window
   (vlow to vhigh) and the output range are shaded. ``make plots`` draws both from the blocks and loop benches
   at tt.
