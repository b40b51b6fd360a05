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

Each input edge also passes an RC delay of one res_high_po and a MIM capacitor, squared by inverters, that clocks a
flop sampling its own detector state. If UP is still high when the delayed reference edge arrives, or DN when the
delayed feedback edge arrives, late goes high until the next sample. The RC spreads less over the corners than a
gate delay would, but its resistor rises in the cold.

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
     - -10.1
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
     - 52.3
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
     - 0 (miss)
     - 1
   * - late after the next aligned cycle
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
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
     - 0.01
     - 0.29
   * - Power (uW)
     - none
     - 64.4
     - 61.9
     - 67.3
     - 57.0
     - 66.6
   * - Power with ref_buffer (uW)
     - 300 at tt
     - 78.9
     - 75.0
     - 83.7
     - 69.0
     - 82.1

charge_pump
-----------

The pump takes iref, 10 uA from the bias cell, into a diode and copies it with a binary trim DAC of units of 2 uA,
so the pump current is trim times 2 uA. The DAC sets two bias lines, pbias for the 3 um long pmos sources and nbias
for the 3 um long nmos sources, each held by a 1.8 pF MIM capacitor. Each output leg has a source, a switch to out
and a small dump switch that holds the source node at its bias line while the leg is off, so no charge stored
between switch and source drains into out after the pulse. boost adds legs of three times the normal current with
their own switches and their own gated bias lines, which are off in both directions while boost is low. enable low
holds the mirrors and the sources off.

The bench drives iref from a 10 uA source and the pump switches from 200 ohm drivers with 50 ps edges, and loads out
with R1, C1 and C2 of kit devices. The currents are measured with out held at 0.55, 0.85 and 1.15 V, at the corner's
own supply. The ss, ss_cold and ff_hot columns are therefore the 1.71 V figures.

.. list-table:: Figures of ``benches/blocks/charge_pump.sp`` from the schematic netlists
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - UP against DN, out 0.55 to 1.15 V (%)
     - within 3 at 1.71 V
     - 2.04
     - 2.18
     - 2.24
     - 2.13
     - 2.38
   * - UP against DN with boost (%)
     - none
     - 2.04
     - 2.15
     - 2.15
     - 2.24
     - 1.97
   * - Worst code error, codes 8 to 31 (%)
     - within 2
     - 1.63
     - 1.71
     - 1.90
     - 0.92
     - 1.39
   * - UP at code 16 (uA)
     - 32
     - 32.08
     - 32.19
     - 31.95
     - 32.09
     - 31.89
   * - DN at code 16 (uA)
     - 32
     - 32.17
     - 32.26
     - 32.05
     - 32.12
     - 31.99
   * - Charge of one UP pulse (fC)
     - none
     - 10.59
     - 11.17
     - 10.14
     - 10.47
     - 12.37
   * - Imbalance of the first pulse pair (fC)
     - under 1.3
     - -0.30
     - -1.02
     - -0.09
     - -0.45
     - 1.85 (miss)
   * - Imbalance of the third pulse pair (fC)
     - under 1.3
     - -0.05
     - -0.67
     - 0.15
     - -0.22
     - 2.14 (miss)
   * - Imbalance of the first boosted pair (fC)
     - none
     - 2.31
     - -4.79
     - 5.16
     - 4.26
     - 8.71
   * - Imbalance of the third boosted pair (fC)
     - none
     - 5.25
     - -0.00
     - 7.01
     - 9.76
     - 11.15
   * - Worst leakage at out (nA)
     - under 8
     - 0.04
     - 7.94
     - 0.00
     - 0.04
     - 9.77 (miss)
   * - Static power (uW)
     - 300 at tt
     - 133.4
     - 127.2
     - 139.4
     - 127.1
     - 126.5
   * - Power while pulsing (uW)
     - none
     - 131.4
     - 125.4
     - 137.4
     - 126.0
     - 124.5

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
vhigh and the reference voltage Vt as fixed fractions of vdd. An amplifier with a pmos input pair forces Vt across
Rreference, three copies of R1 in series, so iref = Vt / Rreference is a fixed fraction of vdd over a resistor of
R1's width. A copy of that branch sends iref out through a cascode. enable low opens the ladder switch and turns the
mirrors and the amplifier off.

The bench loads iref and ibias with nmos diodes, and times the start from the moment vdd passes 95 % of its final
value on a 1 us and a 10 us supply ramp. The power is that of the whole cell, and the next row gives it without the
ladder current.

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
     - 9.894
     - 7.843
     - 12.446
     - 8.538
     - 10.260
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
     - 3.1
   * - vlow (V)
     - about 0.65
     - 0.657
     - 0.625
     - 0.690
     - 0.625
     - 0.624
   * - vmid (V)
     - about 0.85
     - 0.837
     - 0.795
     - 0.878
     - 0.795
     - 0.795
   * - vhigh (V)
     - about 1.05
     - 1.016
     - 0.965
     - 1.067
     - 0.965
     - 0.965
   * - iref change from 0.5 to 1.1 V out (%)
     - none
     - -0.08
     - -0.43
     - -0.04
     - -0.09
     - -0.64
   * - Power (mW)
     - 0.3 at tt
     - 0.521 (miss)
     - 0.414
     - 0.666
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

The bench drives the input from a pulse source between 0.15 V and vdd - 0.15 V through 2 kohm, with 150 ps edges,
and loads clk_out with 1 mm of met3 in three pi sections and a sky130_fd_sc_hd__clkbuf_16. The swing is taken at the
far end of the wire. The enable sweep moves the out_enable edge over one period at 1 GHz in 16 steps and reports the
narrowest pulse.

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
     - 49.8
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
     - 50.5
     - 50.0
     - 50.6
     - 51.2
     - 50.0
   * - Pulses before out_enable rises
     - none
     - 0
     - 0
     - 2
     - 1
     - 0
   * - Power at 1 GHz (mW)
     - 2.5 at tt
     - 0.965
     - 0.884
     - 1.052
     - 0.855
     - 0.898

ring_vco
--------

The oscillator is a three-stage current-starved ring. Its starving current has two parts that are summed in a pmos
diode and copied into a 64 um pmos and a 32 um nmos at each stage. The fixed part comes from a Vgs follower. ibias
biases a stack of two low-threshold nmos diodes, and a third device of the same size follows the stack and drives
37 kohm, so that resistor carries about one Vgs. The control part comes from a low-threshold nmos follower on vctrl
into 5.3 kohm. The follower's current rises with temperature while the fixed part falls, and the two Vgs terms
cancel in the sum. Each stage node carries a binary bank of 13 fF MIM units behind nmos switches, set by band2 to
band0, and an output inverter pair drives out.

``benches/blocks/ring_sweep.py`` runs ``ring_vco.sp`` for each of the 8 bands at vctrl = 0.5 to 1.2 V in 0.1 V steps
and takes the figures inside the 0.6 to 1.1 V window. The deck feeds ibias from a source of 20 uA at 27 C that rises
as 1/mobility, and vctrl through 1 kohm and the filter's C2. A band's span is half its range over its mean. The
overlap of a pair is the slower band's highest frequency over the faster band's lowest, less one. The gain is the
slope near 1 GHz of the band whose 1 GHz point lies nearest 0.85 V.

.. list-table:: Figures of ``benches/blocks/ring_sweep.py`` (``ring_vco.sp``) from the schematic netlists
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Slowest, band 0 at 0.6 V (MHz)
     - 600 or less, aim 460 or less at tt
     - 414
     - 347
     - 505
     - 268
     - 564
   * - Fastest, band 7 at 1.1 V (MHz)
     - 1000 or more, aim 1550 or more at tt
     - 1410 (misses the aim)
     - 1132
     - 1797
     - 1159
     - 1398
   * - Narrowest band span (+-%)
     - about 15
     - 18.3
     - 12.1
     - 24.6
     - 24.5
     - 9.4
   * - Widest band span (+-%)
     - about 15
     - 21.9
     - 15.4
     - 28.4
     - 27.5
     - 12.2
   * - Worst adjacent overlap (%)
     - 10 or more, 15 at tt
     - 24.7
     - 7.3 (miss)
     - 45.7
     - 37.5
     - 7.0 (miss)
   * - Band for 1 GHz
     - none
     - 5
     - 7
     - 3
     - 7
     - 5
   * - vctrl at 1 GHz (V)
     - none
     - 0.951
     - 0.749
     - 0.858
     - 0.832
     - 0.774
   * - Gain near 1 GHz (MHz/V)
     - none
     - 446
     - 601
     - 945
     - 876
     - 511
   * - Power at 1 GHz (mW)
     - 2.0 at tt
     - 1.048
     - 0.728
     - 1.222
     - 0.684
     - 0.919

The worst pair is 6-7 at every corner. The bands are narrowest at ss (+-12.1 to 15.4 %) and at ff_hot (+-9.4 to
12.2 %), the two corners where the overlap misses. At ff they reach +-28.4 %.

The single run of ``ring_vco.sp`` as it stands (band 4, vctrl = 0.85 V) gives the figures below.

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
     - 842.5
     - 655.3
     - 1104.1
     - 621.8
     - 934.7
   * - Power (mW)
     - none
     - 0.955
     - 0.778
     - 1.220
     - 0.682
     - 0.971
   * - Duty cycle at out (%)
     - none
     - 45.5
     - 45.6
     - 45.9
     - 44.3
     - 46.3

``ring_sweep.py tt --drift 5 0.9`` holds band 5 and vctrl = 0.9 V at tt and moves the temperature and the supply.
Over temperature alone at 1.8 V the frequency moves by at most 0.7 % from its 977.5 MHz at 27 C, against a limit of
5 %. The supply moves it further, by up to 9.4 % over the whole grid, because the edges of a lightly starved ring
depend on the inverters' drive.

.. list-table:: Drift of band 5 at vctrl = 0.9 V, ``ring_sweep.py tt --drift 5 0.9``, from the schematic netlists
   :header-rows: 1

   * - Temperature
     - Supply
     - Frequency (MHz)
     - Change (%)
   * - -40 C
     - 1.71 V
     - 885.2
     - -9.4
   * - -40 C
     - 1.8 V
     - 982.5
     - +0.5
   * - -40 C
     - 1.89 V
     - 1069.3
     - +9.4
   * - 27 C
     - 1.71 V
     - 890.6
     - -8.9
   * - 27 C
     - 1.8 V
     - 977.5
     - +0.0
   * - 27 C
     - 1.89 V
     - 1058.2
     - +8.3
   * - 125 C
     - 1.71 V
     - 896.8
     - -8.3
   * - 125 C
     - 1.8 V
     - 970.3
     - -0.7
   * - 125 C
     - 1.89 V
     - 1040.0
     - +6.4

divider
-------

The divider is a chain of four TSPC 2/3 cells (``div23_cell``) with a control cell (``divider_control``), joined in
``spice/divider.spice``. Each cell divides its input by two, or by three once a cycle when its program bit p and the
modulus from the next cell are both high. The end-of-cycle flop of a cell sets on the edge where its output rises,
so the modulus from the next cell has two input periods to arrive. The inverse of n4 drives cell 2's extension
input, so for N under 16 cell 2 closes each cycle without cell 3, and the chain counts 8 to 31. The control cell
buffers n4 to n0, samples sync on ref and, while sync is high, gates cell 0's clock at the end of a cycle, so the
chain restarts on the reference edge after sync falls.

``benches/blocks/divider_sweep.py`` runs ``divider.sp`` for N = 12 to 20 at one input frequency per corner, here 1.1
times the fastest ring frequency that ``ring_sweep.py`` gives at that corner, rounded up to 10 MHz. The input comes
through a kit inverter, and a run counts only if three divided periods all equal N and the restart after sync comes
within four input periods and 1 ns.

.. list-table:: Figures of ``benches/blocks/divider_sweep.py`` (``divider.sp``) from the schematic netlists
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Fastest ring frequency (MHz)
     - none
     - 1410
     - 1132
     - 1797
     - 1159
     - 1398
   * - Input frequency (GHz)
     - 1.1 times the fastest
     - 1.56
     - 1.25
     - 1.98
     - 1.28
     - 1.54
   * - Ratios 12 to 20 counted exactly
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
   * - Longest restart latency (ns)
     - none
     - 2.40
     - 2.92
     - 1.90
     - 3.02
     - 2.44
   * - Highest power at that input (mW)
     - none
     - 0.869
     - 0.647
     - 1.197
     - 0.626
     - 0.820

``divider.sp`` as it stands (1 GHz in, N = 20) at tt counts 20 every period and draws 0.550 mW, against 1.5 mW at
typical.

What misses
-----------

.. list-table:: Figures outside their targets
   :header-rows: 1

   * - Block
     - Figure
     - Corner
     - Value
     - Target
   * - pfd
     - late with fb 2 ns behind ref
     - ss_cold
     - 0
     - 1
   * - charge_pump
     - Imbalance of the first pulse pair (fC)
     - ff_hot
     - 1.85
     - under 1.3
   * - charge_pump
     - Imbalance of the third pulse pair (fC)
     - ff_hot
     - 2.14
     - under 1.3
   * - charge_pump
     - Worst leakage at out (nA)
     - ff_hot
     - 9.77
     - under 8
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
   * - ring_vco
     - Worst adjacent overlap (%)
     - ss
     - 7.3
     - 10 or more
   * - ring_vco
     - Worst adjacent overlap (%)
     - ff_hot
     - 7.0
     - 10 or more
   * - ring_vco
     - Fastest, band 7 at 1.1 V (MHz), typical aim
     - tt
     - 1410
     - 1550 aim
