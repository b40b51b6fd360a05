# Charge pump UP and DN match at ss

At iref / 8 per code the UP and DN currents at code 16 differed by up to 3.31 % at ss (1.71 V, 125 C) over out =
0.55 to 1.15 V, against the 3 % target: UP was 15.92 uA and DN 15.40 uA at 0.55 V, 15.79 and 15.63 uA at 0.85 V,
15.62 and 15.82 uA at 1.15 V. ss_cold reached 3.27 % at 1.15 V, and tt and ff stayed at 2.37 % and 2.57 %. The
earlier pump, at iref / 5 per code, gave 2.43 % at ss.

## Causes

The spread over out comes from the sources' output resistance, and the 3 um long sources were kept. At ss the pair
was also 1.0 % apart at 0.85 V, which put the low end of the window at 3.31 %. That offset is not the copy error
of the DN side, which makes DN larger. While DN is held on, its dummy is off and pdump floats up to pbias plus
0.25 to 0.36 V, so the parked UP source conducts from pdump into out and takes part of the DN current (see Charge
pump code linearity at iref / 8). The two effects partly cancel at ss and add to the slope over the codes.

## Attempts

| Attempt | Runs (UTC, 23 December) | UP against DN tt, ss, ff, ss_cold, ff_hot (%) | Result |
|---|---|---|---|
| Cascode on the DN copy alone | 07:51, static part | 2.76, 4.03, 2.72, 2.71, 11.89 | ss worse |
| Standing park feed and half-size park diodes alone | 08:05, static part, ss and ff_hot | -, 3.03, -, -, 2.32 | ss still over |
| Both | 08:16 and 08:32, full bench | 2.21, 2.33, 2.54, 2.70, 2.45 | adopted |

The cascode on the copy alone takes the copy's excess out of DN, so at ss the parked UP source's current is no
longer offset and the pair moves to 4.03 % apart at 0.55 V. The park feed alone holds pdump, but DN then keeps the
copy's excess and sits 0.9 % above UP at 0.85 V, so ss reaches 3.03 % at 1.15 V. With both, the pair is centred
at 0.85 V at every corner (within 0.38 %) and only the output resistance spreads it:

| out (V) | UP, DN at ss (uA) | UP, DN at ss_cold (uA) | UP, DN at ff_hot (uA) |
|---|---|---|---|
| 0.55 | 15.98, 15.68 | 17.30, 16.84 | 20.85, 20.35 |
| 0.85 | 15.85, 15.88 | 17.11, 17.10 | 20.70, 20.62 |
| 1.15 | 15.68, 16.05 | 16.90, 17.34 | 20.47, 20.85 |

The figures come from `ngspice -b charge_pump.sp` on the sheet's netlist, runs started at 08:16 UTC (ss, ff_hot)
and 08:32 UTC (ss_cold). The miss is closed at every corner.
