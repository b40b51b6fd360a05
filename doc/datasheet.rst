soncorepll datasheet
====================

soncorepll multiplies a 50 MHz reference by N = 12 to 20 and gives one rail-to-rail clock of 600 MHz to 1 GHz
to the core clock spine. It runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. The analog core is
built from transistor-level xschem schematics of the SKY130 kit (sky130A), and the control logic ``pll_ctrl`` is
synthesisable SystemVerilog clocked by the reference. The logic brings the loop up, picks the oscillator band,
trims the pump current for the loop bandwidth and reports lock. No layout is drawn yet, so every transistor
figure on this sheet comes from the schematic netlists with junction areas and estimated wire loads.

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
     - Pump current, trim times 2 uA at the typical corner, a fixed fraction of vdd over a resistor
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
     - Reset
   * - 0x00
     - CTRL
     - 0 enable, 1 start (write only, reads 0), 2 manual, 3 out_hold, 4 auto_recal
     - 0
   * - 0x04
     - N
     - 4:0 n, 12 to 20
     - 20
   * - 0x08
     - BAND
     - 2:0 band
     - 0
   * - 0x0C
     - TRIM
     - 4:0 trim
     - 16
   * - 0x10
     - STATUS
     - 0 locked, 1 loss_of_lock (sticky, write 1 to clear), 2 cal_done, 3 busy
     - 0
   * - 0x14
     - CALFAIL
     - 0 cal_fail, 1 no_band, 2 trim_range, 3 count_timeout (read only, cleared when a calibration starts)
     - 0

Writing enable from idle starts the sequence below. Writing start together with enable runs the calibration again
on a running loop, and a write of N while the loop is locked or after a failed calibration does the same. A start
written during the bias does not shorten it, and the calibration then runs once. Writing
enable low closes the output gate first, and enable to the core falls one cycle later. In manual mode the band and
trim come from BAND and TRIM. A write of N outside 12 to 20, a write of N, BAND or TRIM while busy, and an access to
any other address are answered with pslverr, and no register changes.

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
and sets the sticky loss_of_lock bit. A write of N drops the lock flag, closes the output gate and runs the band
search, trim and boost again. out_enable follows the lock flag unless out_hold is set.

From the start write to the lock flag a cold start takes 913 cycles (18.26 us). The hand-back of each count to the
reference domain overlaps the next step's settling, so the retry adds 328 cycles (24.8 us in all).

Loop
----

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Pump current
     - trim times 1.25 uA at the typical corner (iref / 8 a code), set from iref = Vt / Rref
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
cold and moved hot (``benches/hold.py``, schematic, CI run started at 23:05 UTC on 23 December). The bands are taken both as the ring's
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

Figures
-------

Every figure below comes from the schematic netlists (no layout is drawn yet) or from the phase-domain model, as
the source column says. The blocks, hold and loop figures are from ``benches/blocks.py``, ``benches/hold.py`` and ``benches/loop.py``
at each corner in the fresh-clone CI run started at 23:05 UTC on 23 December (the README gives the runs in full). The pump's own static phase error is from
``signoff sim signoff/charge_pump.toml pump`` at each corner, run at 08:47 to 08:49 UTC on 23 December. The PFD alone
into the pump's inputs gives 18.5, 11.6 and 23.2 ps (``signoff sim signoff/pfd.toml pfd``, runs at 09:13 to 09:15
UTC on 23 December).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Source
     - tt (1.8 V, 27 C)
     - ss (1.71 V, 125 C)
     - ff (1.89 V, -40 C)
   * - Lowest frequency of the slowest band
     - at most 600 MHz
     - transistors
     - 412.9 MHz
     - 311.8 MHz
     - 569.7 MHz
   * - Highest frequency of the fastest band
     - at least 1000 MHz
     - transistors
     - 1562.6 MHz
     - 1223.9 MHz
     - 2013.0 MHz
   * - Least adjacent band overlap
     - at least 10 %
     - transistors
     - 27.5 %
     - 19.7 %
     - 33.6 %
   * - Values of N that no band reaches
     - none
     - transistors
     - none
     - none
     - none
   * - Loop bandwidth after trim, N = 12 to 20
     - 1.4 to 2.8 MHz
     - model, delivered pump charge
     - 1.91 to 1.99 MHz
     - 1.87 to 2.00 MHz
     - 2.00 to 2.09 MHz
   * - Phase margin after trim, N = 12 to 20
     - at least 50 degrees
     - model
     - 61.5
     - 60.3 to 60.7
     - 60.5 to 60.8
   * - Cold start to the lock flag, worst N
     - at most 25 us
     - model and RTL
     - 18.26 us
     - 18.26 us
     - 18.26 us
   * - Pump delivery near lock, least and most
     - 95 to 105 %
     - transistors
     - 97.9, 99.4 %
     - 98.1, 101.6 %
     - 98.1, 99.1 %
   * - Lock margin after moving across temperature and supply, worst N
     - at least 0 mV
     - model on transistor curves
     - 48.0 mV
     - 15.0 mV
     - 22.2 mV
   * - Bandwidth after moving across temperature and supply, all N
     - 1.4 to 2.8 MHz (own row)
     - model on transistor curves and pump
     - 1.34 to 2.77 MHz, missed
     - 1.33 to 2.66 MHz, missed
     - 1.29 to 2.99 MHz, missed
   * - Lock on transistors at 1 GHz
     - locked
     - settling and stepped transistor runs
     - locked
     - locked
     - locked
   * - Static phase error, locked loop
     - at most 120 ps
     - line of charge against phase error, transistor runs
     - 33.4 ps
     - 70.9 ps
     - 22.0 ps
   * - Deterministic TIE, peak to peak
     - at most 25 ps
     - settling run
     - 2.0 ps
     - 5.1 ps
     - 1.9 ps
   * - Power with the output load
     - at most 14 mW at tt
     - unstepped transistor run
     - 3.10 mW
     - 2.61 mW
     - 3.55 mW
   * - Model agreement on a 100 ps reference step
     - at most 20 %
     - model against the difference of the transistor runs
     - 7.8 %
     - 10.1 %
     - 5.6 %
   * - Static phase error of the pump alone
     - at most 120 ps
     - transistors
     - 17.9 ps
     - 20.1 ps
     - 29.6 ps

The logic bench (in the CI run started at 19:27 UTC on 23 December, at the committed tt, ss and ff corner files) reports no failure,
no false lock and no unknown output after reset. The jitter estimate, the reference
spur with the extracted PFD and pump, and the static phase error under mismatch are not built yet. The spur that the
loop bench measures on the schematics is not a sign-off figure.
