# Ring frequency creeps after a band change

The bottom plate of a band capacitor whose switch is off had no DC path. After a step from band 0 to band 7 each
plate started at 0 V and swung below vss, so the off switch's drain junction and its reverse channel clamped it
and pumped it up slowly. The ring kept speeding up for microseconds. At ss (1.71 V, 125 C) and vctrl = 0.798 V
the cell ran 1096.25 MHz 80 ns after the step, 1101.49 MHz after 1 us and 1103.54 MHz after 3 us, while the same
band started from its operating point ran 1105.70 MHz. The error at 1 us was -0.186 % against 0.1 %, and the
ring was still moving by 0.065 % between 2 and 3 us.

A plate cannot simply be held at a rail, because either rail is an AC ground and the capacitor would stay in
circuit. Each off plate is now tied to a mid-supply node through res_xhigh_po and a minimum pmos. The pmos takes
the band switch's own gate signal, so it conducts only while the switch is off, and the divider carries no DC load
in any band. The resistance is 1.38 to 1.86 Mohm over the corners, 31 or more times the reactance of one 12.5 fF
unit at the slowest band frequency (285 MHz at ss_cold). Note that the kit's model of res_xhigh_po shows no
temperature coefficient. With the kit's stated coefficient the resistance at ff and 125 C would fall to about
1.1 Mohm, still above 1 Mohm. The divider is two 90 um res_xhigh_po that draw 1.1 to 1.7 uA, stiff enough to
recharge the nine plates of a band step well within 1 us.

The poly's capacitance to substrate is what costs speed. The kit's model puts half of each resistor's capacitance
at each of its terminals, so one long resistor puts about 2 fF straight onto the plate, while on silicon the
capacitance is spread along the line behind its own resistance. The resistor is therefore drawn as four devices
of 55 um in series, which is how the layout will draw it as well.

The bias adds 2160 um of 0.35 um wide xhigh poly (36 devices of 55 um and two of 90 um) and nine minimum pmos.
At a pitch of about 1 um that is roughly 2200 um2, close to three times the 800 um2 of the ring_supply reservoir.
A plate resistance of 1 Mohm is the least that keeps a unit out of circuit, so the poly cannot be much shorter.

| Attempt | Band 7 settled (MHz) | Error at 1 us | Change from 2 to 3 us |
| --- | --- | --- | --- |
| Floating plates, the cell before this change | 1103.54 (still moving) | -0.186 % | 0.065 % |
| One 220 um resistor per plate, divider of two 175 um resistors | 965.70 | -0.172 % | 0.015 % |
| One 220 um resistor per plate, divider of two 90 um resistors | 965.72 | -0.041 % | 0.002 % |
| Four 55 um resistors per plate, divider of two 90 um resistors (the cell) | 1078.49 | -0.051 % | 0.000 % |

Every row is `ring_sweep.py ss --band-change 0 7` at vctrl = 0.798 V on a netlist of that attempt (`--netlist`),
ideal ibias source. The first divider left the shared node too soft to recharge nine plates at once. One resistor
per plate slowed band 7 by 12.5 % against the floating plates and by 10.5 % against four devices. Two devices of
110 um still ran 4.0 % slower than four in a single run of `ring_vco.sp` (band 7 at 0.798 V, ss, 1041.7 MHz
against 1085.4 MHz, started from the operating point). The step from 7 to
0 settles at once in every attempt, because the closing switch pulls the plates to vss.

The tuning sweep (`ring_sweep.py CORNER --jobs 2`, ideal ibias source) moved as below from floating plates (runs
from 20:19 UTC) to the plate bias (runs from 21:24 UTC). The kit models each res_xhigh_po as a voltage-dependent
resistor, and with the 38 of them the sweep takes four to five times the CPU time it took before.

| Corner | Band 0 at vlow (MHz) | Band 7 at vhigh (MHz) | Least overlap (%) | Power at 1 GHz (mW) |
| --- | --- | --- | --- | --- |
| tt | 417.7 to 417.7 | 1611.0 to 1584.3 | 26.0 (6-7) to 27.1 (6-7) | 0.660 to 0.668 |
| ss | 328.9 to 328.9 | 1288.3 to 1264.6 | 15.7 (6-7) to 16.9 (6-7) | 0.491 to 0.502 |
| ff | 558.0 to 558.0 | 2041.1 to 2012.6 | 34.5 (6-7) to 35.5 (6-7) | 0.762 to 0.772 |
| ss_cold | 285.0 to 285.0 | 1349.8 to 1320.1 | 23.7 (6-7) to 25.4 (6-7) | 0.412 to 0.423 |
| ff_hot | 555.8, not rerun | 1680.3, not rerun | 22.4 (6-7), not rerun | 0.714, not rerun |
