# Charge pump output resistance

With 1 um long sources, the UP current fell by 5 % and the DN current rose by 4 % from out = 0.55 V to 1.15 V at tt, so the mismatch reached 4.9 %. The code linearity was 5.5 % off at code 8 for the same reason, because the diode drain voltages move with the code while the output stays put. There is no headroom for an output cascode at 1.71 V.

The sources are now 3 um long, at the same gate overdrive (PMOS 36 um, NMOS 12 um for one Icp). The mismatch is 2.2 % and the linearity 1.9 % at the worst of tt, ss and ff. Note that the longer sources hold more channel charge, so the switch widths were balanced again after this change.
