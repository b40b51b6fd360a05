Block figures
=============

This page gives the figures of every leaf cell at the five corners, as the block testbenches measure them. Every
figure comes from the schematic netlists (``build/xschem/CELL.spice``, netlisted from ``xschem/CELL.sch``), with the
estimated wire loads that each cell carries. No figure here comes from an extracted layout.

ngspice runs every deck with ``set ngbehavior=hsa``. The kit's models take W as the total width of all fingers of a
device with nf > 1 only in that mode, so a run without it makes every multi-finger device nf times too wide.
``benches/blocks/.spiceinit`` sets the mode for the decks, and the two sweep scripts write the same file into each
run folder that they create. If you run a deck from another folder, copy that file next to it first.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Resistors and capacitors
     - Temperature
     - Supply
   * - tt
     - typical
     - nominal
     - 27 C
     - 1.8 V
   * - ss
     - slow
     - high
     - 125 C
     - 1.71 V
   * - ff
     - fast
     - low
     - -40 C
     - 1.89 V
   * - ss_cold
     - slow
     - high
     - -40 C
     - 1.71 V
   * - ff_hot
     - fast
     - low
     - 125 C
     - 1.71 V

A figure marked (miss) is outside its target, and one marked (misses the aim) falls short of the typical aim. "not
run" means the bench was not run at that corner.

ref_buffer
----------

The reference buffer squares the 50 MHz input, which arrives through 50 ohm with edges of about 1 ns. A Schmitt
trigger with a 3 um nmos stack and a 6 um pmos stack takes the input, and small feedback devices hold its two
thresholds apart, so a slow or noisy edge switches the trigger once. The trigger output drives two branch inverters.
One drives the detector's ref input, the other drives ref_clk for the control logic, so a load on ref_clk does not
move the detector's edge.

.. list-table:: Figures of ``benches/blocks/ref_buffer.sp`` from the schematic netlists
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Delay to the rising ref_pfd edge (ps)
     - none
     - 250
     - 301
     - 204
     - 314
     - 255
   * - Mean delay to ref_pfd (ps)
     - none
     - 299
     - 331
     - 260
     - 390
     - 259
   * - Mean delay to ref_clk (ps)
     - none
     - 332
     - 374
     - 288
     - 432
     - 292
   * - Duty cycle of ref_pfd (%)
     - none
     - 50.5
     - 50.3
     - 50.6
     - 50.8
     - 50.0
   * - Rise time of ref_pfd, 10 to 90 % (ps)
     - none
     - 98
     - 116
     - 84
     - 113
     - 102
   * - Rising threshold (mV)
     - none
     - 951
     - 921
     - 979
     - 968
     - 928
   * - Hysteresis (mV)
     - none
     - 205
     - 159
     - 214
     - 420
     - 108
   * - Power (uW)
     - see pfd
     - 14.5
     - 13.1
     - 16.5
     - 11.9
     - 15.5

pfd
---

The phase-frequency detector has one dynamic flop for each input. A rising ref edge sets UP and a rising fb edge
sets DN. When both are set, a gate of the two states starts the reset, which passes two inverters with 0.25 um
channels, so both outputs stay high for a short reset pulse and a small phase error still gives a pulse pair without
a dead zone. Each output has a true and a complement driver for the pump's switches. The true path is two inverters,
and the complement path is an always-on transmission gate and one inverter, so both edges leave together. hold keeps
both flops in reset.

Each input edge also passes an RC delay that clocks a flop sampling its own detector state. If UP is still high when
the delayed reference edge arrives, or DN when the delayed feedback edge arrives, late goes high until the next
sample. The delay is one res_high_po of about 25 kohm into the gate of an nmos of 4 um by 3.2 um, whose capacitance
moves by about 1 % over the corners, where a MIM capacitor would move by 14 %. A low-threshold inverter squares the
ramp, so it still trips near mid-rail at ss and -40 C. The lag at which late sets then stays between 1.2 ns and
1.7 ns, against 1.15 ns to 2.25 ns with the MIM capacitor and a standard squaring inverter.

After the fixed cases, the bench sweeps the lag from 1.1 ns to 1.9 ns in 100 ps steps, one reference cycle each,
first with fb behind ref and then with fb ahead of it. The smallest lag that sets late is given below, so the
threshold lies within the 100 ps under it. Power with ref_buffer adds the ref_buffer figure above.

.. list-table:: Figures of ``benches/blocks/pfd.sp`` from the schematic netlists
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Reset pulse (ps)
     - 250 to 500
     - 375
     - 481
     - 300
     - 471
     - 361
   * - Worst skew of up, upb, dn, dnb (ps)
     - under 20
     - 2.8
     - 4.9
     - 8.2
     - 3.7
     - 2.6
   * - Skew of up against dn (ps)
     - under 20
     - 0.50
     - 0.65
     - 0.36
     - 0.62
     - 0.53
   * - UP less DN width, fb 10 ps early (ps)
     - about -10, no dead zone
     - -10.0
     - -9.7
     - -9.7
     - -10.2
     - -9.7
   * - UP less DN width, fb 10 ps late (ps)
     - about +10, no dead zone
     - 11.0
     - 10.7
     - 10.4
     - 10.5
     - 11.1
   * - UP less DN width, fb 50 ps late (ps)
     - about +50
     - 52.6
     - 52.3
     - 52.5
     - 52.6
     - 52.4
   * - late with fb 1 ns behind ref
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - late with fb 2 ns behind ref
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - late after the next aligned cycle
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Smallest lag that sets late, fb behind ref (ns)
     - 1.1 to 1.9
     - 1.5
     - 1.5
     - 1.4
     - 1.6
     - 1.3
   * - Smallest lag that sets late, fb ahead of ref (ns)
     - 1.1 to 1.9
     - 1.5
     - 1.5
     - 1.4
     - 1.7
     - 1.3
   * - Crossing of up and upb (V)
     - none
     - 0.88
     - 0.83
     - 0.86
     - 0.88
     - 0.86
   * - Highest UP under hold (mV)
     - none
     - 0.02
     - 0.03
     - 0.02
     - 0.02
     - 0.29
   * - Power (uW)
     - none
     - 67.2
     - 60.8
     - 76.8
     - 51.5
     - 75.6
   * - Power with ref_buffer (uW)
     - 300 at tt
     - 81.7
     - 73.9
     - 93.3
     - 63.4
     - 91.1

The phase offset that the detector alone causes into the pump's switches is judged by signoff on its own
configuration, ``signoff/pfd.toml``, with ``benches/pfd_offset.sp``. The deck drives ref and fb from the same
pulse through two sky130_fd_sc_hd__buf_2 and loads the outputs with the charge_pump cell at trim 16 and 10 uA of
iref, with its output held at 0.85 V. It prints spe_ps, the magnitude of the mean UP less DN width over four
aligned cycles.

.. list-table:: ``signoff sim signoff/pfd.toml pfd --corner CORNER`` on the schematic netlists of pfd and charge_pump
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - spe_ps (ps)
     - at most 120, stretch 15
     - 18.5
     - 11.6
     - 23.2

These runs started at 09:13, 09:14 and 09:15 UTC on 23 December. An earlier run on the same PFD gave 0.32, 0.10 and
0.62 ps, before the pump's dummies put their NOR gates on dn and dnb. dn and dnb now carry 23.3 um of gate each
against 6.2 um on up and upb, from drivers of the same size, so DN rises and falls later and the widths differ.
The row is met, and the 15 ps stretch goal is missed at tt and ff. Larger dn drivers and matching loads on up were
tried in the loop and made its static phase error worse (see Static phase error at ss).

charge_pump
-----------

The pump takes iref, 10 uA from the bias cell at tt, into a cascoded reference of 8 units and copies it with a
binary trim DAC, so one code is iref / 8 (1.25 uA at tt) and Icp stays the same fraction of iref at every code.
The DAC sets pbias for the 3 um long pmos sources, and a copy of pbias sets nbias for the 3 um long nmos sources.
The copy drains through a wide, short lvt cascode whose gate is held one nmos Vgs below pbias by a follower biased
at one unit, so at tt the copy works within 0.13 V of the pbias diode's drain voltage at every code. Each output leg
has a source, a switch to out and a park device. The switch gate passes two inverters, and the park device is driven
by a NAND (UP) or NOR (DN) of the detector input and the switch gate, so it opens before the switch closes and
closes only after the switch has opened.

A source switch that releases its node must put it somewhere, and every turn-on draws the source's channel charge
through its gate line. The pump handles the two separately. The released node is parked on a line of its own,
pdump for the pmos legs and ndump for the nmos legs, each a diode of half the size of a source with a 2 pF MIM
capacitor, and never on a gate line. Every leg also has a dummy of the same size on the same gate line, driven by
the complementary detector output through a copy of the leg's gates, so the dummy turns off at the edge where the
leg turns on and returns the channel charge that the leg draws. The dummies' currents hold the park lines: the UP
dummies feed the ndump diode and the DN dummies sink the pdump diode. Each line also has a standing feed of a
quarter of a source, a pmos on pbias into ndump and an nmos on nbias out of pdump, which holds the line while the
dummies on it are off, and the half-size diodes keep pdump below pbias and ndump above nbias. pbias has 1.8 pF and
nbias 3.5 pF, because the nmos dummy finishes its turn-off later than its leg turns on.

boost adds legs of three times the normal current with their own switches, 1 um long sources and their own dummies.
Their gate lines pbias_boost (1.8 pF) and nbias_boost (5.0 pF) have diodes at one Icp, a third the size of the
boost sources, and are biased whenever enable is high, so the first boosted pair after boost rises is full. The
boost dummies switch only while boost is high, so they draw nothing in lock. enable low holds the mirrors, the bias
lines and the park lines at their rails. The pump's MIM capacitors total 8,100 um2 (pbias and pbias_boost 900 um2
each, nbias 1,764 um2, nbias_boost 2,500 um2, pdump and ndump 1,024 um2 each).

The bench takes iref from the bias cell, whose taps also feed the loop filter cell that loads out. The pump switches
are driven from 200 ohm with 50 ps edges. An unequal pair is driven as the detector drives it: the leading input
rises first, and the lagging one rises 400 ps before both fall together. The static currents are measured with out
held at 0.55, 0.85 and 1.15 V at the corner's own supply, so the ss, ss_cold and ff_hot columns are the 1.71 V
figures. The transient runs once at each of codes 17, 12 and 24, with nothing held on the bias or park lines:

- UP alone, DN alone, then eight aligned pairs in a row, whose last gives the net charge of a locked cycle;
- pairs with UP leading by 100 ps and 300 ps and DN leading by as much, which give the near-lock delivery, the
  charge of the 300 ps lead less that of the 100 ps lead over the static current at out = 0.85 V times 200 ps;
- boost rising 1 ns after the last normal pair starts, then in the next cycle the first boosted pair with UP leading
  by 1 ns, eight more UP leads and eight DN leads of 1 ns, and the leads of 0.5, 1, 2 and 4 ns on each side. Each
  boosted pair's charge, less that of an aligned boosted pair, is compared with the boosted current times its lead.

The move of each gate line is its largest departure, within 5.5 ns of a pulse's first edge, from its level in the
1.2 ns before it, over the four near-lock pairs (pbias, nbias) or the seventeen boosted leads (pbias_boost,
nbias_boost), and is given against its sources' overdrive (2 Id / gm at the same code and out = 0.85 V). The deck uses
gear with 5 ps steps, because trap rings on the switching edges and moves a cycle's integrated charge by tenths of
a fC.

.. list-table:: Figures of ``benches/blocks/charge_pump.sp`` from the schematic netlists
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - iref against tap / Rreference (%)
     - within 3
     - -0.71
     - -0.80
     - -0.63
     - -0.99
     - -1.26
   * - iref from the bias cell (uA)
     - none
     - 9.89
     - 7.84
     - 12.44
     - 8.53
     - 10.25
   * - Unit current at 0.85 V, UP and DN at code 16 over 16 (uA per code)
     - about 1.25 at tt
     - 1.245, 1.244
     - 0.990, 0.993
     - 1.562, 1.558
     - 1.069, 1.069
     - 1.294, 1.289
   * - UP against DN, out 0.55 to 1.15 V (%)
     - within 3 at 1.71 V
     - 2.21
     - 2.33
     - 2.54
     - 2.70
     - 2.45
   * - UP against DN with boost (%)
     - none
     - 6.83
     - 6.30
     - 7.96
     - 5.69
     - 8.30
   * - Worst code error against code times iref / 8, codes 8 to 31 (%)
     - within 2
     - 1.41
     - 1.83
     - 1.91
     - 0.97
     - 2.30
   * - UP, DN at code 17 (uA)
     - 17 iref / 8
     - 21.15, 21.14
     - 16.79, 16.82
     - 26.62, 26.55
     - 18.12, 18.10
     - 22.04, 21.95
   * - UP, DN at code 12 (uA)
     - 12 iref / 8
     - 14.97, 14.97
     - 11.85, 11.89
     - 18.89, 18.85
     - 12.77, 12.77
     - 15.64, 15.57
   * - UP, DN at code 24 (uA)
     - 24 iref / 8
     - 29.79, 29.74
     - 23.68, 23.69
     - 37.42, 37.29
     - 25.60, 25.55
     - 30.96, 30.83
   * - Near-lock UP delivery, codes 17, 12, 24 (%)
     - 95 to 105
     - 99.1, 98.6, 99.6
     - 102.8, 102.1, 103.3
     - 100.3, 100.0, 100.7
     - 100.2, 99.9, 100.6
     - 101.7, 101.7, 102.7
   * - Near-lock DN delivery, codes 17, 12, 24 (%)
     - 95 to 105
     - 102.7, 103.3, 101.8
     - 99.7, 99.6, 100.2
     - 97.2, 96.9, 97.5
     - 99.2, 99.4, 99.1
     - 101.2, 102.7, 102.2
   * - Net charge of the eighth aligned pair in a row, codes 17, 12, 24 (fC)
     - under 0.5 in magnitude
     - -0.24, -0.13, -0.46
     - 0.23, 0.27, 0.11
     - -0.61, -0.15, -1.21
     - -0.25, -0.11, -0.38
     - 0.39, 0.43, 0.36
   * - First boosted pair, UP leading by 1 ns, codes 17, 12, 24 (%)
     - at least 90
     - 96.7, 96.7, 96.8
     - 96.8, 96.9, 96.8
     - 96.8, 96.6, 97.0
     - 96.8, 96.9, 96.8
     - 96.2, 96.0, 95.8
   * - Least boosted pair from the first one, codes 17, 12, 24 (%)
     - at least 90
     - 96.7, 96.7, 96.8
     - 96.8, 96.9, 96.8
     - 96.8, 96.6, 97.0
     - 96.8, 96.9, 96.8
     - 96.2, 96.0, 95.8
   * - pbias move during a near-lock pulse, codes 17, 12, 24 (mV, % of overdrive)
     - under 2.5 %
     - 4.0 (1.46 %), 3.7 (1.53 %), 4.5 (1.43 %)
     - 5.8 (2.01 %), 5.3 (2.08 %), 6.9 (2.09 %)
     - 5.5 (2.07 %), 4.9 (2.08 %), 5.9 (1.93 %)
     - 2.8 (1.33 %), 2.3 (1.23 %), 3.4 (1.40 %)
     - 7.8 (2.27 %), 7.0 (2.32 %), 9.6 (2.46 %)
   * - nbias move during a near-lock pulse, codes 17, 12, 24 (mV, % of overdrive)
     - under 2.5 %
     - 3.9 (1.88 %), 3.6 (2.05 %), 4.1 (1.66 %)
     - 3.8 (1.67 %), 3.8 (1.93 %), 3.8 (1.41 %)
     - 4.3 (2.21 %), 4.1 (2.43 %), 4.8 (2.06 %)
     - 2.7 (1.62 %), 2.5 (1.74 %), 2.9 (1.48 %)
     - 5.0 (1.96 %), 4.8 (2.18 %), 5.3 (1.71 %)
   * - pbias_boost move during a boosted lead, codes 17, 12, 24 (mV, % of overdrive)
     - under 2.5 %
     - 2.7 (1.00 %), 2.7 (1.15 %), 2.6 (0.86 %)
     - 2.4 (0.85 %), 2.4 (0.96 %), 2.4 (0.76 %)
     - 3.4 (1.33 %), 3.4 (1.50 %), 3.4 (1.18 %)
     - 1.6 (0.79 %), 1.7 (0.95 %), 1.5 (0.63 %)
     - 3.9 (1.19 %), 3.8 (1.30 %), 4.3 (1.16 %)
   * - nbias_boost move during a boosted lead, codes 17, 12, 24 (mV, % of overdrive)
     - under 2.5 %
     - 4.0 (1.86 %), 3.8 (2.03 %), 4.3 (1.69 %)
     - 3.7 (1.60 %), 3.5 (1.73 %), 4.0 (1.46 %)
     - 4.5 (2.24 %), 4.2 (2.44 %), 4.8 (2.04 %)
     - 3.2 (1.82 %), 3.0 (2.00 %), 3.3 (1.65 %)
     - 5.1 (1.97 %), 4.7 (2.15 %), 5.5 (1.78 %)
   * - Source overdrive at code 17, UP and DN (mV)
     - none
     - 276, 209
     - 288, 227
     - 268, 196
     - 211, 166
     - 342, 256
   * - Charge of one UP pulse, one DN pulse, code 17 (fC)
     - none
     - 6.88, 7.11
     - 5.31, 5.16
     - 8.80, 9.40
     - 5.89, 6.19
     - 7.29, 6.93
   * - Imbalance of the first pulse pair (fC)
     - none
     - -0.28
     - 0.16
     - -0.65
     - -0.28
     - 0.26
   * - Boosted UP pulse, boosted DN pulse (fC)
     - none
     - 33.1, 39.8
     - 25.3, 33.1
     - 42.5, 47.7
     - 28.1, 35.2
     - 34.4, 40.3
   * - Imbalance of the third aligned boosted pair (fC)
     - none
     - -6.52
     - -7.55
     - -5.03
     - -6.87
     - -5.70
   * - Boosted pairs with UP leading 0.5, 1, 2, 4 ns, charge over boosted current times lead
     - at least 0.9
     - 0.995, 0.993, 0.991, 0.987
     - 0.999, 0.995, 0.991, 0.988
     - 0.993, 0.991, 0.989, 0.985
     - 0.995, 0.992, 0.990, 0.987
     - 0.998, 0.993, 0.991, 0.987
   * - Boosted pairs with DN leading 0.5, 1, 2, 4 ns, charge over boosted current times lead
     - at least 0.9
     - 0.989, 0.989, 0.988, 0.986
     - 0.987, 0.986, 0.986, 0.985
     - 0.991, 0.990, 0.989, 0.986
     - 0.988, 0.988, 0.988, 0.986
     - 0.990, 0.991, 0.989, 0.987
   * - Worst leakage at out (nA)
     - none
     - 0.017
     - 2.161
     - 0.008
     - 0.009
     - 6.396
   * - Current at out with enable low, both legs and boost on (nA)
     - none
     - 0.150
     - 6.895
     - 0.006
     - 0.000
     - 205.677
   * - Static power at code 16 (uW)
     - 300 at tt
     - 254
     - 192
     - 335
     - 206
     - 255
   * - Power while pulsing, code 17 (uW)
     - none
     - 284
     - 218
     - 372
     - 231
     - 285
   * - Power while pulsing with boost, code 17 (uW)
     - none
     - 524
     - 402
     - 685
     - 423
     - 524
   * - Wall time of the bench on the shared machine (min)
     - none
     - 14.6
     - 16.0
     - 15.0
     - 14.0
     - 15.7

Every figure above comes from ``ngspice -b charge_pump.sp``, run in a folder of its own with the deck's first
include changed to ``build/header/CORNER.spice``, on the schematic netlists of this sheet. The ss, ff and ff_hot
runs started together at 08:16 UTC on 23 December, and the tt and ss_cold runs together at 08:32 UTC, on a shared
8-core machine. The last row is wall time, since the CPU time of these runs was not recorded.

At code 16 the static unit current at 0.85 V is 1.245 uA (tt), 0.990 uA (ss) and 1.562 uA (ff) per code for UP.
The cascode on the DN copy and the standing feed on the park lines close the misses of the earlier sheet in code
error at tt, ss and ff, in UP against DN at ss and ss_cold, in near-lock delivery at ss and ff_hot, and every
ff_hot figure but one (see Charge pump code linearity at iref / 8, Charge pump UP and DN match at ss, Charge pump
park level when hot and Charge pump near-lock UP delivery at ss, code 24). These figures still miss their targets:

- The net charge of a locked cycle exceeds 0.5 fC at ff, -0.61 fC at code 17 and -1.21 fC at code 24 (see Charge
  pump net charge of a locked cycle at ff).
- At ff_hot the code error reaches 2.30 %, at code 11 on the UP side (see Charge pump code linearity at iref / 8).

The static phase error that the pump alone causes is judged by signoff on its own configuration,
``signoff/charge_pump.toml``, with ``benches/pump_offset.sp``. The deck takes about 10 uA of iref through five
res_high_po resistors from the supply, sets code 16 (about 20 uA at tt), fires aligned 400 ps pairs every 20 ns
into the loop filter cell with vctrl held through 1 Mohm at five levels from 0.6 to 1.1 V, and prints spe_ps, the
worst net charge of the third period over the pump current. It integrates with gear, as the block bench does.

.. list-table:: ``signoff sim signoff/charge_pump.toml pump --corner CORNER`` on the schematic netlist, run at 08:49 (tt, ss) and 08:47 UTC (ff) on 23 December
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Net charge of one period over vctrl 0.6 to 1.1 V (fC)
     - none
     - -0.38 to -0.07
     - 0.13 to 0.35
     - -0.78 to -0.45
   * - pump.spe_ps (ps)
     - at most 120, stretch 45
     - 17.9
     - 20.1
     - 29.6

Before the cascode on the DN copy and the park feed, the same command gave spe_ps of 12.5, 26.9 and 32.1 ps (runs
at 21:37, 21:39 and 21:40 UTC, and again at 03:52, 03:53 and 03:54 UTC on 23 December).

loop_filter
-----------

The filter is R1 in series with C1 from vctrl to vss, with C2 across. R1 is one res_high_po of the same width as the
bias cell's reference resistor, so iref times R1 is a resistor ratio. C1 is 13 MIM capacitors of 29.46 um square,
11,283 um^2 of MIM, and C2 is one of 27.42 um square. While boost is high, a low-threshold transmission gate
connects R1b across R1. R1b is about 1.3 % lower than R1, and the gate's on-resistance at vctrl = 0.85 V makes up
the rest. Each of preset_low, preset_mid and preset_high closes two low-threshold gates, one from vctrl and one from
C1's top plate, to its ladder tap, so that both plates start at the tap and the loop closes with no step.

The bench fits R1, C1 and C2 from the admittance at 1 MHz and 100 MHz, with vctrl biased at 0.6, 0.85 and 1.1 V. The
leakage is measured at 125 C at every corner, with every gate off.

.. list-table:: Figures of ``benches/blocks/loop_filter.sp`` from the schematic netlists
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - C1 area (um^2, from the schematic)
     - under 12,000
     - 11283
     - 11283
     - 11283
     - 11283
     - 11283
   * - R1 at vctrl = 0.85 V (kohm)
     - 14.0
     - 14.00
     - 16.77 (miss)
     - 11.69 (miss)
     - 15.37 (miss)
     - 12.76 (miss)
   * - R1b with its gate at 0.85 V (kohm)
     - 14.0
     - 14.01
     - 16.72 (miss)
     - 11.66 (miss)
     - 15.65 (miss)
     - 12.72 (miss)
   * - R1b against R1 (%)
     - none
     - 0.04
     - -0.30
     - -0.32
     - 1.83
     - -0.27
   * - Spread of R1b over 0.6 to 1.1 V (%)
     - none
     - 1.01
     - 0.43
     - 0.67
     - 2.03
     - 0.21
   * - C1 (pF)
     - 22.8
     - 22.90
     - 25.68
     - 20.25
     - 25.69
     - 20.26
   * - C2 (pF)
     - 1.52
     - 1.583
     - 1.775
     - 1.401
     - 1.774
     - 1.402
   * - Zero (MHz)
     - none
     - 0.497
     - 0.370
     - 0.672
     - 0.403
     - 0.616
   * - Pole (MHz)
     - none
     - 7.68
     - 5.72
     - 10.39
     - 6.24
     - 9.51
   * - Slowest preset to 5 mV (ns)
     - under 640
     - 276
     - 369
     - 204
     - 354
     - 217
   * - Step when preset_mid opens (mV)
     - none
     - 0.06
     - 0.21
     - 0.15
     - -0.38
     - 1.44
   * - Step when boost opens (mV)
     - none
     - 0.18
     - 0.28
     - 0.24
     - -0.28
     - 1.09
   * - Leakage at 125 C (nA)
     - under 8
     - 0.53
     - 0.53
     - 0.53
     - 0.53
     - 0.54

R1 and R1b meet 14.0 kohm at tt only. At the other corners they follow the kit's res_high_po corner and its
temperature coefficient, from -16.5 % to +19.8 %, so against a fixed 14.0 kohm target those columns miss. R1b
stays within 2 % of R1 at every corner. The loop does not depend on that value, because iref is forced across a
resistor of R1's width and the product Icp R1 stays a resistor ratio times the trim code.

bias
----

A beta multiplier makes the ring's ibias. Its two nmos of 4 um and 16 um share a pmos mirror, and a res_high_po of
about 8.9 kohm under the wide one sets about 10 uA per branch. At power-up a weak pmos pull-up, 8 um long, turns on
a kick device that pulls the mirror gate down. Once the multiplier runs, a sense nmos overpowers the pull-up and
turns the kick off, and the pull-up goes on drawing about 1 uA. A pmos of twice the mirror width sends ibias out
through a cascode whose gate sits at vss.

The ladder is 30 res_high_po units of 267 ohm from vdd through a 120 um pmos switch, and its taps give vlow, vmid,
vhigh and the reference voltage Vt as fixed fractions of vdd. vlow, vmid and vhigh sit 10, 13.5 and 18 units above
vss (1/3, 0.448 and 3/5 of vdd), so vmid lies near the frequency centre of the ring's bands, and Vt sits 7 units
above vss. vmid taps the middle of a unit made of two res_high_po of 133 ohm (L = 1.075 um each, whose end
resistance makes two of them equal one 3.43 um unit). The 13.5 units come from the hold row (see the note Hold
across temperature at ss, upper end of a band). An amplifier with a pmos input pair forces Vt across Rreference, three copies of R1 in series, so iref = Vt /
Rreference is a fixed fraction of vdd over a resistor of R1's width. A copy of that branch sends iref out through a
cascode. enable low opens the ladder switch and turns the mirrors and the amplifier off.

The bench loads iref and ibias with nmos diodes, and times the start from the moment vdd passes 95 % of its final
value on a 1 us and a 10 us supply ramp. The power is that of the whole cell, and the next row gives it without the
ladder current. The figures come from ``ngspice -b bias.sp`` with the corner's header in place of the typical
one. The table comes from the runs of 01:49 UTC on 23 December, made after vmid moved from 14 to 13.5 units. Against
the netlist from before that move, run at tt at the same time, iref moved from 9.894 to 9.893 uA, the vlow and vhigh
ratios by under 0.01 %, and ibias, the overshoot and the start after enable not at all. The deck moves the iref and
ibias outputs from 0.5 to 0.9 V, and the row's earlier label and figures (1.1 V, -0.08 % at tt) are not reproduced
by this deck with either netlist.

.. list-table:: Figures of ``benches/blocks/bias.sp`` from the schematic netlists
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - iref (uA)
     - 10
     - 9.893
     - 7.847
     - 12.440
     - 8.537
     - 10.262
   * - iref against Vt / Rreference (%)
     - within 3
     - -0.68
     - -0.74
     - -0.60
     - -0.95
     - -1.17
   * - ibias (uA)
     - 20
     - 18.24
     - 18.94
     - 18.49
     - 12.38
     - 27.53
   * - Start after a 1 us supply ramp (us)
     - within 1
     - 0.034
     - 0.039
     - 0.040
     - 0.039
     - 0.037
   * - Start after a 10 us supply ramp (us)
     - within 1
     - 0.314
     - 0.318
     - 0.312
     - 0.318
     - 0.319
   * - Start after enable (us)
     - none
     - 0.049
     - 0.060
     - 0.052
     - 0.127
     - 0.051
   * - iref overshoot after enable (%)
     - none
     - 7.0
     - 4.3
     - 4.5
     - 7.6
     - 2.8
   * - vlow (V)
     - 1/3 of vdd
     - 0.598
     - 0.568
     - 0.627
     - 0.568
     - 0.568
   * - vmid (V)
     - 0.448 of vdd, near the bands' frequency centre
     - 0.807
     - 0.767
     - 0.847
     - 0.766
     - 0.766
   * - vhigh (V)
     - 3/5 of vdd
     - 1.076
     - 1.022
     - 1.130
     - 1.022
     - 1.022
   * - iref change from 0.5 to 0.9 V out (%)
     - none
     - -0.02
     - -0.04
     - -0.02
     - -0.05
     - -0.06
   * - Power (mW)
     - 0.3 at tt
     - 0.521 (miss)
     - 0.414
     - 0.665
     - 0.409
     - 0.556
   * - Power without the ladder (mW)
     - none
     - 0.119
     - 0.108
     - 0.137
     - 0.081
     - 0.152

clock_buffer
------------

The clock buffer takes the ring output, which falls short of the rails and has slow edges, into a small inverter
with its trip point at mid-rail. One branch of inverters drives div_in for the divider. The other branch clocks two
retiming flops for out_enable and a latch that is transparent while the clock is low. A nand of the clock and the
latched enable then drives clk_out through a taper of three, so the gate opens and closes only while the clock is
low and never cuts a pulse short.

The enable input is the enable that starts the ring. While it is low, both flops and the gate latch are held at 0,
because the forward inverter of each master and of the latch is a nand with enable and that of each slave is a nor
with its inverse. The reset acts whether the stopped clock rests high or low, so no pulse reaches clk_out when the
ring starts, whatever state the power-up left. The reset is not taken from out_enable, because that would close the
gate at any output phase. Drop out_enable at least one reference cycle before enable, so the gate is already closed
when the reset arrives.

The bench drives the input from a pulse source between 0.15 V and vdd - 0.15 V through 2 kohm, with 150 ps edges,
and loads clk_out with 1 mm of met3 in three pi sections and a sky130_fd_sc_hd__clkbuf_16. The swing is taken at the
far end of the wire. Every run starts with both flops and the gate latch at 1 (``.ic`` on their nodes), enable rising
at 0.1 ns and the ring at 0.3 ns. The enable sweep moves the out_enable edge over one period at 1 GHz in 16 steps and
reports the narrowest pulse, and its first run counts the pulses before out_enable rises. With the same start the
cell without the reset gave 2 pulses at ff.

.. list-table:: Figures of ``benches/blocks/clock_buffer.sp`` from the schematic netlists
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Duty cycle at 600 MHz (%)
     - 45 to 55
     - 50.4
     - 50.1
     - 50.4
     - 50.8
     - 50.1
   * - Duty cycle at 1 GHz (%)
     - 45 to 55
     - 50.7
     - 50.1
     - 50.7
     - 51.3
     - 50.1
   * - Duty cycle at 1.1 GHz (%)
     - 45 to 55
     - 50.7
     - 50.1
     - 50.7
     - 51.5
     - 50.1
   * - Duty cycle at 1.55 GHz (%)
     - none
     - 51.0
     - 49.7
     - 51.1
     - 52.0
     - 50.2
   * - Swing at the far end, 600 MHz (%)
     - 95 or more
     - 100.00
     - 99.97
     - 100.00
     - 99.99
     - 99.98
   * - Swing at the far end, 1 GHz (%)
     - 95 or more
     - 99.84
     - 99.47
     - 99.96
     - 99.68
     - 99.79
   * - Swing at the far end, 1.1 GHz (%)
     - 95 or more
     - 99.74
     - 99.12
     - 99.92
     - 99.48
     - 99.66
   * - Swing at the far end, 1.55 GHz (%)
     - none
     - 98.50
     - 96.26
     - 99.46
     - 97.65
     - 98.13
   * - Delay from in to clk_out at 1 GHz (ps)
     - none
     - 360
     - 452
     - 289
     - 451
     - 352
   * - Duty cycle of div_in at 1 GHz (%)
     - none
     - 49.9
     - 48.6
     - 50.7
     - 51.1
     - 49.3
   * - Narrowest pulse over the enable sweep (% of the period)
     - 40 or more
     - 50.6
     - 50.0
     - 50.6
     - 51.2
     - 50.0
   * - Pulses before out_enable rises, flops and latch started at 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Power at 1 GHz (mW)
     - 2.5 at tt
     - 0.965
     - 0.884
     - 1.052
     - 0.855
     - 0.899

ring_vco
--------

The oscillator is a three-stage current-starved ring that runs from its own supply node, ring_supply. A V-to-I
converter sums two currents in a low-threshold pmos diode. The fixed part comes from a Vgs follower. ibias biases a
stack of two low-threshold nmos diodes, and a third device of the same size follows the stack and drives R1,
48 kohm of res_high_po, so R1 carries about one Vgs. The control part comes from a low-threshold nmos follower on
vctrl into R2, 21 kohm of res_xhigh_po, whose tempco is flat in the kit. The diode current runs from about 18 uA at
vlow to 35 uA at vhigh at tt. Ten copies of the diode feed ring_supply, which a 1.6 pF MIM reservoir holds between
edges. The stages (6 um low-threshold pmos, 8 um low-threshold nmos) draw exactly that current, so ring_supply
settles where their load line meets it, between about 1.0 and 1.3 V. A change of vdd then reaches the ring only
through the output resistance of the source, and the frequency at a fixed band and vctrl moves by about 1 % for 5 %
of supply. Each stage node carries a binary bank of 12.5 fF MIM units behind nmos switches, set by band2 to band0.

The bottom plate of a unit whose switch is off is held at mid-supply, so the unit stays out of the circuit, its
swing stays inside the rails, and the ring does not creep after a band change. Each of the nine plates is tied to
a shared node at vdd/2 through four 55 um res_xhigh_po in series (1.38 to 1.86 Mohm over the corners, at least 31
times the reactance of one unit at the slowest band frequency) and a minimum pmos. The pmos takes the switch's own
gate signal, so it conducts only while the switch is off and the divider carries no DC load. The divider is two
90 um res_xhigh_po and draws 1.1 to 1.7 uA, also while the cell is disabled. The resistor is split into four
devices because the kit's model puts half of each device's capacitance to substrate at its terminals, and one long
device costs band 7 about 10 % of its speed. The note on the ring's band plate bias gives the attempts.

The ring swings between vss and ring_supply. A small inverter on ring_supply drives a 34 fF MIM capacitor into a
vdd inverter that a 100 kohm res_high_po biases at its own threshold, so the edges cross into the vdd domain at the
middle of their swing. A nand with enable and an inverter then drive out from rail to rail. While enable is low,
pbias is pulled to vdd, ring1 and ring3 are held low, the threshold inverter's footer is off and out stays low. The
cell then draws no current of its own, and M11 sinks whatever ibias still delivers.

The cell's temperature drift at a fixed band and vctrl comes from two terms. At a fixed current the stages need a
higher ring_supply when they are hot, which slows the ring, and the Vgs terms of the converter shift the current by
about the same amount at every vctrl. R1 sets their balance, so the drift is smallest near the middle of the window
and reaches about 3.5 % at its ends.

``benches/blocks/ring_sweep.py CORNER`` runs ``ring_vco.sp`` for each of the 8 bands at vctrl = 0.5 to 1.2 V in
0.1 V steps and at the three taps, and takes the figures inside the window from vlow to vhigh. The taps are the
bias cell's ladder fractions of the corner's own supply (10, 14 and 18 of 30 units), so the window is 0.6 to 1.08 V
at 1.8 V and 0.57 to 1.026 V at 1.71 V. The deck feeds vctrl through 1 kohm and the filter's C2, loads out with the
clock buffer's input inverter and 5 fF, and counts six periods from 60 ns after enable. ibias comes from a source
of 20 uA at 27 C that rises as 1/mobility, or with ``--bias`` from the bias cell, which is enabled from the start.
The ideal source draws its current from the ring's supply, so it counts in the ring's power, while the bias cell
has a supply of its own and does not. A band's span is half its range over its mean. The overlap of a pair is the
slower band's highest frequency over the faster band's lowest, less one. The gain is the slope near 1 GHz of the
band whose 1 GHz point lies nearest vmid, and the frequency centre is the mean over the bands of the vctrl at which
each band reaches the mean of its two end frequencies. The sweep takes the taps as exact fractions of vdd, and the
bias cell's own taps sit about 0.4 % lower because of its ladder switch. ``--jobs 3`` runs three ngspice processes
at once, and the CPU time counts all of them.

.. list-table:: Figures of ``benches/blocks/ring_sweep.py CORNER --jobs 2`` (``ring_vco.sp``, ideal ibias source) from the schematic netlists with the plate bias, started at 21:36 (tt), 21:24 (ss), 21:49 (ff), 22:04 (ss_cold) UTC
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - vlow, vmid, vhigh (V)
     - 1/3, 7/15 and 3/5 of vdd
     - 0.600, 0.840, 1.080
     - 0.570, 0.798, 1.026
     - 0.630, 0.882, 1.134
     - 0.570, 0.798, 1.026
     - not run
   * - Slowest, band 0 at vlow (MHz)
     - 600 or less, aim 460 or less at tt
     - 417.7
     - 328.9
     - 558.0
     - 285.0
     - not run
   * - Fastest, band 7 at vhigh (MHz)
     - 1100 or more, aim 1550 or more at tt
     - 1584.3
     - 1264.6
     - 2012.6
     - 1320.1
     - not run
   * - Narrowest band span (+-%)
     - about 15
     - 20.3
     - 17.3
     - 22.2
     - 21.8
     - not run
   * - Widest band span (+-%)
     - about 15
     - 22.2
     - 18.9
     - 24.3
     - 24.0
     - not run
   * - Worst adjacent overlap and its pair (%)
     - 10 or more, aim 12 or more and 15 at tt
     - 27.1 (6-7)
     - 16.9 (6-7)
     - 35.5 (6-7)
     - 25.4 (6-7)
     - not run
   * - Frequency centre of the bands (V)
     - vmid
     - 0.834
     - 0.791
     - 0.874
     - 0.804
     - not run
   * - Band for 1 GHz
     - none
     - 5
     - 7
     - 3
     - 7
     - not run
   * - vctrl at 1 GHz (V)
     - none
     - 0.912
     - 0.698
     - 0.917
     - 0.725
     - not run
   * - Gain near 1 GHz (MHz/V)
     - none
     - 811
     - 853
     - 901
     - 1086
     - not run
   * - Power at 1 GHz (mW)
     - 2.0 at tt
     - 0.668
     - 0.502
     - 0.772
     - 0.423
     - not run
   * - Duty cycle at out inside the window (%)
     - none
     - 46.9 to 51.2
     - 47.4 to 52.9
     - 46.8 to 49.7
     - 43.6 to 50.6
     - not run
   * - CPU time of the sweep (min)
     - none
     - 23.7
     - 25.3
     - 28.1
     - 25.8
     - not run

These sweeps took vmid at 14 of the ladder's 30 units, as the bias cell then did. ``ring_sweep.py`` now takes 13.5
units, which moves only the grid's vmid point and the choice of band in the 1 GHz rows; the sweeps were not rerun.

The worst pair is 6-7 at every corner that was run, because the binary bank's top step is its largest. The bands
are wider than the +-15 % of the budget, which keeps the pair 6-7 above 15 % at ss but raises the gain, most at
ss_cold, where the trim then comes out lowest. The plate bias leaves band 0, whose switches are all closed,
unchanged, and slows band 7 at vhigh by 1.4 to 2.2 % (1611.0 to 1584.3 MHz at tt, 1288.3 to 1264.6 MHz at ss,
2041.1 to 2012.6 MHz at ff and 1349.8 to 1320.1 MHz at ss_cold), so the pair 6-7 overlaps by one to two points more than with floating plates. ff_hot
has not been run on the cell with the plate bias. With floating plates it gave 555.8 MHz for band 0 at vlow,
1680.3 MHz for band 7 at vhigh and 22.4 % for the pair 6-7. out reaches both rails at every point, and its measured swing of 105
to 109 % of vdd includes the overshoot of its edges into the load.

``ring_sweep.py CORNER --band-change FIRST SECOND`` steps the band code in ``ring_vco.sp`` from FIRST to SECOND
300 ns after enable and, in a second run, back, with vctrl at the corner's vmid tap unless ``--vctrl`` is given. It
counts 64 periods from 80 ns, 0.5, 1, 2 and 3 us after the step. The frequency 3 us after the step is taken as
settled when the count at 2 us lies within 0.02 % of it, and the case is met when the count at 1 us lies within
0.1 % of it. The script exits non-zero when a case is missed. ``--netlist`` runs another netlist of the cell, which
gave the figures of the cell with floating plates.

.. list-table:: Band change at ss (1.71 V, 125 C), vctrl = 0.798 V, ``ring_sweep.py ss --band-change 0 7 --jobs 2`` from the schematic netlists, run at 21:14 UTC (held) and 20:30 UTC (floating, with ``--netlist``)
   :header-rows: 1

   * - Figure
     - Target
     - Plates held at mid-supply
     - Floating plates, before
   * - Band 0 before the step (MHz)
     - none
     - 407.86
     - 407.86
   * - Band 7, 80 ns after the step (MHz)
     - none
     - 1057.01
     - 1096.25
   * - Band 7, 1 us after the step (MHz)
     - none
     - 1077.95
     - 1101.49
   * - Band 7, 3 us after the step (MHz)
     - settled
     - 1078.49
     - 1103.54, still moving
   * - Error at 1 us, 0 to 7 (%)
     - within 0.1
     - -0.051
     - -0.186
   * - Error at 2 us, 0 to 7 (%)
     - within 0.02
     - 0.000
     - -0.065
   * - Error at 1 us, 7 to 0 (%)
     - within 0.1
     - 0.000
     - 0.000
   * - CPU time (min)
     - none
     - 19.5
     - 3.9

The step from 7 to 0 settles at once, because the closing switches pull the plates to vss. The step from 0 to 7
starts with every plate at vss, and the ring runs 2 % slow until the plates reach mid-supply, with a time constant
of about 250 ns.

The sweep counts from 60 ns after enable, before the plates have relaxed from their operating point, so its
figures for bands with off plates read fast. Band 7 at ss and 0.798 V gives 1085.4 MHz in the sweep against
1078.5 MHz settled, 0.6 % apart. Other bands and corners have not been compared.

The bias-cell sweep and the single run below were made on the cell with floating plates and have not been rerun
since the plate bias was added. With the bias cell feeding ibias, the same sweep gives the figures below. The bias cell's ibias differs from the
ideal source (12.4 uA at ss_cold and 27.5 uA at ff_hot), but the stack only sets the bias point of the Vgs
follower, so the figures move by at most about 5 %.

.. list-table:: Figures of ``benches/blocks/ring_sweep.py CORNER --bias --jobs 3`` (``ring_vco.sp``, ibias from the bias cell) from the schematic netlists
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Slowest, band 0 at vlow (MHz)
     - 600 or less, aim 460 or less at tt
     - 414.1
     - 312.2
     - 571.0
     - 282.1
     - 548.8
   * - Fastest, band 7 at vhigh (MHz)
     - 1100 or more, aim 1550 or more at tt
     - 1605.3
     - 1260.8
     - 2059.8
     - 1344.2
     - 1671.7
   * - Narrowest band span (+-%)
     - about 15
     - 20.5
     - 18.6
     - 21.7
     - 22.1
     - 17.3
   * - Worst adjacent overlap, pair 6-7 (%)
     - 10 or more, aim 12 or more and 15 at tt
     - 26.5
     - 18.7
     - 32.9
     - 24.4
     - 23.3
   * - Frequency centre of the bands (V)
     - vmid
     - 0.834
     - 0.791
     - 0.874
     - 0.804
     - 0.785
   * - Gain near 1 GHz (MHz/V)
     - none
     - 821
     - 905
     - 918
     - 1116
     - 755
   * - Power at 1 GHz, without the bias cell (mW)
     - 2.0 at tt
     - 0.624
     - 0.439
     - 0.736
     - 0.388
     - 0.662
   * - CPU time of the sweep (min)
     - none
     - 9.4
     - 9.0
     - 9.9
     - 9.3
     - 10.0

The single run of ``ring_vco.sp`` as it stands (band 4, vctrl = 0.85 V, ideal ibias source) gives the figures
below, each with the corner's header in place of the typical one.

.. list-table:: Figures of ``benches/blocks/ring_vco.sp`` from the schematic netlists
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Frequency, band 4 at 0.85 V (MHz)
     - none
     - 833.3
     - 669.7
     - 1062.4
     - 636.9
     - 1025.2
   * - Power (mW)
     - none
     - 0.610
     - 0.547
     - 0.721
     - 0.455
     - 0.737
   * - Duty cycle at out (%)
     - none
     - 48.3
     - 49.2
     - 47.7
     - 46.4
     - 50.1
   * - ring_supply (V)
     - none
     - 1.184
     - 1.213
     - 1.155
     - 1.200
     - 1.182

With enable low the cell draws no current of its own at tt apart from the plate divider's 1.4 uA (the 20 uA of the
stand-in, sunk by M11, is the rest of what the supply delivers), and out stays at 0 V. The phase noise of this ring has not been estimated yet.

``ring_sweep.py tt --drift 5 0.9`` holds band 5 and vctrl = 0.9 V at tt and moves the temperature and the supply.
Over the supply alone at 27 C the frequency moves by at most 1.1 % from its 989.9 MHz at 1.8 V, against 2.5 % for
5 % of supply. Over temperature alone at 1.8 V it moves by at most 0.6 %, and over the whole grid by 1.8 %. The run
was started at 22:03 UTC on the cell with the plate bias and took 2.7 min of CPU time. With floating plates the
same run gave 1.1 %, 0.7 % and 1.9 % from 997.1 MHz. With ``--bias``, with ibias from the bias cell, the cell with
floating plates gave 1.2 % over the supply, 1.9 % over temperature and 3.1 % over the grid. That run has not been
repeated.

.. list-table:: Drift of band 5 at vctrl = 0.9 V, ``ring_sweep.py tt --drift 5 0.9`` with and without ``--bias``, from the schematic netlists, the ideal-ibias columns with the plate bias
   :header-rows: 1

   * - Temperature
     - Supply
     - Frequency, ideal ibias, plate bias (MHz)
     - Change (%)
     - Frequency, bias cell, floating plates (MHz)
     - Change (%)
   * - -40 C
     - 1.71 V
     - 976.1
     - -1.4
     - 986.4
     - -0.6
   * - -40 C
     - 1.8 V
     - 987.8
     - -0.2
     - 998.8
     - +0.7
   * - -40 C
     - 1.89 V
     - 998.3
     - +0.8
     - 1009.7
     - +1.8
   * - 27 C
     - 1.71 V
     - 978.9
     - -1.1
     - 980.3
     - -1.2
   * - 27 C
     - 1.8 V
     - 989.9
     - +0.0
     - 992.2
     - +0.0
   * - 27 C
     - 1.89 V
     - 999.5
     - +1.0
     - 1002.1
     - +1.0
   * - 125 C
     - 1.71 V
     - 972.1
     - -1.8
     - 961.0
     - -3.1
   * - 125 C
     - 1.8 V
     - 984.2
     - -0.6
     - 973.7
     - -1.9
   * - 125 C
     - 1.89 V
     - 994.0
     - +0.4
     - 983.6
     - -0.9

At the ends of the window the drift is larger, because the Vgs terms of the converter carry a different share of
the current there. With floating plates, ``ring_sweep.py tt --drift 5 0.6`` gave 1.0 % over the supply, 3.5 % over
temperature and 4.3 % over the grid, and ``ring_sweep.py tt --drift 5 1.08`` gave 1.3 %, 2.7 % and 4.3 %, with the
ideal ibias source.

divider
-------

The divider is a chain of four TSPC 2/3 cells (``div23_cell``) with a control cell (``divider_control``), joined in
``spice/divider.spice``. Each cell divides its input by two, or by three once a cycle when its program bit p and the
modulus from the next cell are both high. The end-of-cycle flop of a cell sets on the edge where its output rises,
so the modulus from the next cell has two input periods to arrive. The inverse of n4 drives cell 2's extension
input, so for N under 16 cell 2 closes each cycle without cell 3, and the chain counts 8 to 31.

The control cell buffers n4 to n0 and samples sync on ref into hold. hold passes two flops on the input clock into
stop, and the run gate, a nand of stop, mod0 and hold, closes cell 0's clock at the end of the cycle in which stop
rises. hold also enters the run gate directly, so when sync has fallen the next reference edge reopens the gate
without waiting for the two flops. The latch that is open while in is low passes the release to cell 0's clock on
the next input edge that comes late enough, and the chain's first divided edge follows that edge by a clock gate and
the output flop. The restart latency is therefore the wait for the ring's next usable edge, up to one period, plus
the divider's own delay, at most 0.45 ns with the clock buffer's edges. The ring's phase against ref is random, so
you should allow one input period and the missed window below on top of the divider's own part. Keep sync low for at
least 31 input periods of a running clock before you raise it.

``benches/blocks/divider_sweep.py CORNER --frequencies F`` runs ``divider.sp`` for N = 12 to 20 at each input
frequency F (GHz, ascending) and stops at the first frequency that misses. The input comes from the clock buffer
cell's divider branch, whose own input is fed like the ring output (0.15 V to vdd - 0.15 V through 2 kohm, 150 ps
edges), so ``in`` has the edges of the product. A run counts only if three divided periods all equal N and the
restart after sync comes within four input periods and 1 ns. The target input is 1.1 times the fastest ring
frequency at the corner (band 7 at vhigh in the ring_vco section), rounded up to 10 MHz. At tt and ff the figure
with the bias cell is used. At ss, ss_cold and ff_hot the higher figure with the bench's ideal bias is used.

``divider_sweep.py CORNER --restart 4`` runs ``divider.sp`` at 1 GHz for N = 12 and 20 with the input edge at four
phases a quarter period apart, and splits each latency at the input edge that restarts cell 0's clock. The boundary
between missed and caught input edges lies between the two rows below that give them. Each sweep prints the CPU time
of every run, and every figure below comes from the schematic netlists.

.. list-table:: Figures of ``divider_sweep.py CORNER --frequencies F`` at the target input
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Input frequency F (GHz)
     - 1.1 times the fastest ring frequency
     - 1.77
     - 1.42
     - 2.27
     - 1.49
     - 1.85
   * - Ratios 12 to 20 counted exactly
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
   * - Rise and fall of ``in``, 20 % to 80 % (ps)
     - none
     - 107, 84
     - 130, 117
     - 98, 66
     - 133, 92
     - 107, 89
   * - Longest restart latency at that input (ns)
     - none
     - 1.29
     - 1.56
     - 0.80
     - 1.35
     - 1.09
   * - Highest power at that input (mW)
     - none
     - 0.967
     - 0.723
     - 1.344
     - 0.714
     - 0.967
   * - CPU time of the sweep (min)
     - none
     - 5.7
     - 5.2
     - 7.0
     - 5.7
     - 5.5

.. list-table:: Figures of ``divider_sweep.py CORNER --restart 4`` at 1 GHz
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ss_cold
   * - Input edge to first divided edge after a restart (ns)
     - under 0.5
     - 0.34
     - 0.43
     - 0.45
   * - Latest input edge missed after ref (ns)
     - none
     - 0.39
     - 0.41
     - 0.41
   * - Earliest input edge caught after ref (ns)
     - none
     - 0.63
     - 0.65
     - 0.66
   * - Longest restart latency over the four phases (ns)
     - none
     - 1.73
     - 1.84
     - 1.86
   * - CPU time (min)
     - none
     - 5.3
     - 4.9
     - 4.8

The restart runs were not repeated at ff and ff_hot with the clock buffer drive. With the kit inverter that the bench
used before, the divider's own restart delay there was 0.27 ns and 0.31 ns.

Above the target, the sweep was run for N = 12 and N = 20 alone (``--ratios 12`` or ``--ratios 20``) with the
frequencies in the table. Most misses there are a restart that comes too late, because the hold closes the clock
gate one period after the end of the cycle while every period still counts N. At ff and 2.84 GHz with N = 20 the
chain also stopped inside the counted periods. At ff_hot and 2.31 GHz with N = 12 the hold did not stop the chain
at all and one period counted 13. The restart margin is smallest at ss_cold, where N = 20 at 1.64 GHz already
restarts 7.28 ns after ref.

.. list-table:: Figures of ``divider_sweep.py CORNER --ratios N --frequencies 1.0,F1,F2`` above the target
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Frequencies run after 1.0 (GHz)
     - 1.95, 2.20
     - 1.56, 1.78
     - 2.50, 2.84
     - 1.64, 1.86
     - 2.04, 2.31
   * - Highest exact input, N = 12 (GHz)
     - 1.95
     - 1.56
     - 2.84 (highest run)
     - 1.64
     - 2.04
   * - Highest exact input, N = 20 (GHz)
     - 1.95
     - 1.78 (highest run)
     - 2.50
     - 1.49 (target sweep)
     - 2.04
   * - Power at 1 GHz, N = 12 (mW)
     - 0.549
     - 0.511
     - 0.599
     - 0.482
     - 0.531
   * - Power at 1 GHz, N = 20 (mW)
     - 0.544
     - 0.506
     - 0.593
     - 0.476
     - 0.527
   * - CPU time, N = 12 and N = 20 (min)
     - 1.8, 2.6
     - 1.5, 2.3
     - 1.7, 3.0
     - 1.8, 1.5
     - 1.7, 2.3

The power at 1 GHz is 0.61 mW or less at every corner, against 1.5 mW at tt.

What misses
-----------

.. list-table:: Figures outside their targets
   :header-rows: 1

   * - Block
     - Figure
     - Corner
     - Value
     - Target
   * - charge_pump
     - Code error over codes 8 to 31 (%)
     - tt, ss, ff
     - 2.26, 2.27, 2.82
     - within 2
   * - charge_pump
     - UP against DN over vctrl 0.55 to 1.15 V (%)
     - ss, ss_cold
     - 3.31, 3.27
     - within 3
   * - charge_pump
     - Net charge of a locked cycle, codes 17 and 24 (fC)
     - ff
     - -0.68, -1.14
     - within 0.5
   * - charge_pump
     - Near-lock UP delivery at code 24, a code that no calibration picks at ss (%)
     - ss
     - 105.005
     - 95 to 105
   * - charge_pump
     - Near-lock delivery, UP and DN (%)
     - ff_hot
     - 109 to 115
     - 95 to 105
   * - charge_pump
     - Code error, UP against DN (%)
     - ff_hot
     - 8.89, 11.3
     - within 2, within 3
   * - charge_pump
     - Net charge of a locked cycle (fC)
     - ff_hot
     - 1.89 to 2.31
     - within 0.5
   * - ring_vco
     - Widest band span (+-%)
     - ff
     - 24.3
     - about 15
   * - loop_filter
     - R1 at vctrl = 0.85 V (kohm)
     - ss
     - 16.77
     - 14.0
   * - loop_filter
     - R1 at vctrl = 0.85 V (kohm)
     - ff
     - 11.69
     - 14.0
   * - loop_filter
     - R1 at vctrl = 0.85 V (kohm)
     - ss_cold
     - 15.37
     - 14.0
   * - loop_filter
     - R1 at vctrl = 0.85 V (kohm)
     - ff_hot
     - 12.76
     - 14.0
   * - loop_filter
     - R1b with its gate at 0.85 V (kohm)
     - ss
     - 16.72
     - 14.0
   * - loop_filter
     - R1b with its gate at 0.85 V (kohm)
     - ff
     - 11.66
     - 14.0
   * - loop_filter
     - R1b with its gate at 0.85 V (kohm)
     - ss_cold
     - 15.65
     - 14.0
   * - loop_filter
     - R1b with its gate at 0.85 V (kohm)
     - ff_hot
     - 12.72
     - 14.0
   * - bias
     - Power (mW)
     - tt
     - 0.521
     - 0.3 at tt
