soncorepll datasheet
====================

soncorepll multiplies a 50 MHz reference by N = 12 to 20 and gives one rail-to-rail clock of 600 MHz to 1 GHz
to the core clock spine. It runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. This sheet describes
the analog core as it stands: every leaf cell is a transistor-level xschem schematic, and the control logic is
not built yet, so its controls are driven from the testbench.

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
     - Pump current, trim times 2 uA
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
     - Holds the divider; it restarts on the reference edge after sync falls
   * - out_enable
     - input
     - Opens the core clock gate, retimed by two flops on the output clock
   * - enable
     - input
     - Starts the bias, pump and oscillator

Loop
----

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Pump current
     - 32 uA at trim 16, 2 uA a step, set from iref = Vt / Rref
   * - Filter
     - R1 = 14.0 kohm (res_high_po), C1 = 22.8 pF, C2 = 1.52 pF (cap_mim_m3_1)
   * - Zero, crossover, pole
     - 0.5 MHz, 2.0 MHz, 8.0 MHz at typical with a ring gain of 600 MHz/V
   * - Boost
     - 4 Icp with R1b = 14.0 kohm across R1, crossover 4 MHz at the same phase margin

The trim holds the crossover at 2 MHz when the ring gain differs from 600 MHz/V. Because iref is a fixed
fraction of vdd forced across a resistor of R1's width, Icp R1 depends only on a resistor ratio and the code, and
the ring gain is measured against taps of the same supply.

Calibration
-----------

The sequence below is carried out by the control logic, which is not built yet. The rules that follow are part of
its description.

1. The bias starts, and preset_mid holds vctrl at the mid tap.
2. A binary band search sets each band bit, settles for 16 reference cycles and counts divided edges for 32
   cycles against 32. It ends by counting the slower neighbour of the result and keeping the band whose count is
   nearer 32, the slower one on a tie. Band 000 is counted whenever it is the search result.
3. The trim counts 256 cycles with vctrl at vlow (c1) and at vhigh (c2). A band is accepted when
   c1 <= 256 <= c2, so the target lies inside the tuning window. Otherwise the next band towards the target is
   tried, and cal_fail is set when none brackets it.
4. trim = round(16 K / (c2 - c1)), where K is the count difference that gives a 2 MHz crossover.
5. sync restarts the divider on a reference edge, hold falls and the loop acquires in boost for 64 cycles.
6. Lock is flagged after 128 cycles with no late pulse and four consecutive 32-cycle counts of exactly 32.

Temperature and supply
----------------------

One band and trim code must hold lock while the die moves over the whole temperature and supply range. The ring
takes its fixed starving current from a Vgs-referenced source whose temperature slope cancels that of the
vctrl follower. At band 5 and vctrl = 0.9 V the frequency moves by at most 0.7 % from -40 to 125 C at 1.8 V,
but by about 9 % over 1.71 to 1.89 V (``benches/blocks/ring_sweep.py tt --drift 5 0.9``), so a change of supply
after calibration is not yet held.

The ring gain is not constant within a band. At the typical corner band 5 falls from about 1200 to about 340 MHz/V
across the window (``benches/blocks/ring_sweep.py tt``), so the model takes each band's simulated frequency
against vctrl, derives the trim counts from that curve, and computes the crossover and phase margin from the
slope at the lock voltage for each N.
