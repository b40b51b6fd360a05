# Charge pump code linearity at iref / 8

With one code at iref / 8 the UP currents stay within 1.2 % (tt), 1.0 % (ss) and 1.9 % (ff) of code times
iref / 8 over codes 8 to 31, but the DN currents reached 2.26 %, 2.28 % and 2.8 %, against the 2 % target. The DN
error fell steadily with the code (at tt +2.26 % at code 8, +0.86 % at code 16 and -0.21 % at code 28, at ss
+0.77 % down to -1.77 %), so it was not a gain error that a ratio could take out.

## Causes

The DN current is a copy of pbias made by MPcopy into the nbias diode. MPcopy drained into nbias (0.75 V at code
17, tt) while the pbias diode drains into pbias, which falls from 1.15 V at code 8 to 0.95 V at code 31 at tt, so
at low codes the copy worked at a much larger source-drain voltage than the diode and delivered more. The gap
closes as the code rises, which gave the slope.

The negative DN error at high codes at ss has a second cause. While DN is held on, its dummy is off, so nothing
sinks pdump, which floats up to 1.31 V at code 31 at ss against pbias at 0.95 V. The parked UP source then has
0.36 V of gate drive and conducts into out. At ss, code 31, the DN source carries 30.51 uA but only 29.70 uA
reaches the forcing source at out. The same floating park line gives the large static errors at ff_hot (see Charge
pump park level when hot).

## Attempts

| Attempt | Runs (UTC) | Code error tt, ss, ff, ss_cold, ff_hot (%) | Result |
|---|---|---|---|
| Diode-connected lvt pmos between MPcopy and nbias | 21:00, tt, ss and ff | 4.3 to 7.7 | worse, the diode's drop moves with the code |
| Stacked cascoded diode, trim sinks below it | 07:45 on 23 December, tt only | 1.67 to 11.16 | no headroom for the trim sinks |
| Cascode on the copy, gate from a follower on pbias | 07:51 on 23 December, static part, every corner | 1.19, 2.63, 1.90, 0.98, 9.15 | tt and ff pass, ss worse |
| The same with the standing park feed | 08:07 on 23 December, static part, then 08:16 and 08:32, full bench | see below | adopted |

The stacked cascoded diode put a diode-connected lvt pmos under MPdiode, moved the trim sinks to its drain and
gave MPcopy a matching cascode on the same gate. It held MPcopy's drain within 30 mV of pbias, but the lvt diode
needs 0.55 to 0.65 V at these currents, so the sink node fell to 0.28 to 0.32 V at code 31 (0.5 um long, 36 or
72 um wide) or 0.17 V (1 um long). The trim cascodes then leave saturation and code 31 falls short, which gave a
code error of 1.67 %, 2.64 % and 11.16 % at tt for the three sizes. Below pbias there is no room for a second pmos.

The sheet now drains MPcopy through MPcopycascode, a wide, short lvt pmos (36 um, 0.5 um long) whose gate is held
one nmos Vgs below pbias by the follower MNshift (2 um, 1 um long). MNshiftsink, one unit of the mirror on
bias_gate, biases the follower and turns it off with the mirror. MPcopy's drain then sits at 1.02, 1.00 and
0.98 V at codes 8, 17 and 31 at tt, against pbias at 1.15, 1.05 and 0.95 V, so it tracks the diode to within
0.13 V instead of 0.46 V. The trim sinks keep pbias as their drain. On its own, in the static part of the bench,
this brought tt to 1.19 % and ff to 1.90 %, but ss rose to 2.63 %. The copy's excess had been hiding the floating
pdump at ss, and with the excess gone the DN current at high codes fell further.

With the standing feed on the park lines as well, pdump no longer floats and every corner holds the code error
within 2 % but ff_hot. The first row comes from the full bench (`ngspice -b charge_pump.sp` on the sheet's
netlist, runs started at 08:16 UTC for ss, ff and ff_hot and at 08:32 UTC for tt and ss_cold). The UP and DN rows
come from the bench's static part with every code printed, run at 08:07 UTC on the same circuit.

| Figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Worst code error, codes 8 to 31 (%) | 1.41 | 1.83 | 1.91 | 0.97 | 2.30 |
| Worst UP error, at code (%) | 1.22 at 8 | 1.30 at 8 | 1.91 at 11 | 0.94 at 15 | 2.30 at 11 |
| Worst DN error, at code (%) | 1.41 at 8 | 1.83 at 8 | 1.73 at 11 | 0.97 at 15 | 1.82 at 11 |

The miss at tt, ss and ff is closed. At ff_hot the code error falls from 8.89 % to 2.30 %, and the UP legs now set
it. The UP sources drain into out at 0.85 V while the pbias diode drains into pbias (1.16 V at code 17 at ff_hot),
so when hot and fast the UP legs deliver 0.6 to 2.3 % more than code times iref / 8, most at the low codes. Closing
that needs the pbias diode to work at the output's drain voltage, and the stacked diode above shows that there is
no headroom for it, so the ff_hot miss stays open.
