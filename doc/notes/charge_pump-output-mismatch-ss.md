# Charge pump UP and DN match at ss

At iref / 8 per code the UP and DN currents at code 16 differ by up to 3.31 % at ss (1.71 V, 125 C) over out =
0.55 to 1.15 V, against the 3 % target: UP is 15.92 uA and DN 15.40 uA at 0.55 V, 15.79 and 15.63 uA at 0.85 V,
15.62 and 15.82 uA at 1.15 V. tt and ff stay at 2.37 % and 2.57 %, both at 1.15 V. The earlier pump, at iref / 5
per code, gave 2.43 % at ss.

The spread over out comes from the sources' output resistance, as before, and the 3 um long sources were kept.
At ss the pair is also 1.0 % apart at 0.85 V, the same DN copy error that sets the code linearity (see Charge pump
code linearity at iref / 8), so the low end of the window reaches 3.31 %. The miss stays open with that one, since
the cascoded copy that would close the linearity miss would also centre the pair.

The figures come from `benches/blocks/charge_pump.sp` on the schematic netlists, runs started at 21:20 UTC.
