# Charge pump park level when hot

At ff_hot (fast devices, 125 C, 1.71 V) the pump failed. At code 17 it delivered 109.6 % (UP) and 113.8 % (DN)
near lock, a locked cycle netted +2.02 fC, and the static figures were off too: UP against DN 11.3 %, code error
8.9 %, leakage at out 11.8 nA (`benches/blocks/charge_pump.sp`, run started at 21:35 UTC). The
other four corners held their near-lock delivery within 95 to 105 %.

## Causes

A short run of the near-lock cycles at ff_hot on the same netlist (21:45 UTC) put pdump at 1.227 V against pbias
at 1.161 V, and ndump at 0.675 V against nbias at 0.717 V. Each park line sat on the wrong side of its gate line
by 40 to 66 mV, so every parked lvt pmos source had 66 mV of forward gate drive and every parked nmos source 42 mV.
At 125 C on fast devices that is enough for the parked legs and dummies to conduct, both into out and between the
park lines. The park diodes were the same size as the bias diodes but carried the dummies' currents less the
charge that every release dumps on them, so their level followed that average charge, which is largest when hot
and fast.

The static errors have a plainer cause. Each park line is held only by the dummies on its own line, and a dummy is
off while its leg is on. With DN held on for a static measurement nothing sinks pdump, which floats up to 1.31 to
1.46 V, and the parked UP source conducts into out. With UP held on, ndump floats down in the same way.

## Attempts

| Attempt | Runs (UTC) | ff_hot near lock UP, DN at code 17 (%) | Net charge (fC) | pdump, pbias (V) |
|---|---|---|---|---|
| Half-size park diodes | 21:45, short run | 103.9, 108.1 | +0.56 | 1.121, 1.161 |
| Standing feed, full-size park diodes | 08:05 on 23 December, short run | 105.1, 104.9 | +1.03 | 1.176, 1.161 |
| Standing feed and half-size park diodes | 08:05 on 23 December, short run | 101.8, 101.2 | +0.35 | 1.054, 1.161 |

The short runs hold the bench's transient at code 17 up to the near-lock pairs and nothing else. The standing
feed is a quarter of the code current on each park line, whichever dummies are on: MNparkfeed (3 um, 3 um long)
on nbias sinks pdump and MPparkfeed (lvt, 9 um, 3 um long) on pbias feeds ndump. Alone it fixes the static
figures only partly (UP against DN 4.42 %, code error 2.34 %, static part of the bench at 08:05 UTC), because with
full-size diodes a quarter of the code current leaves each line on the wrong side of its gate line. With the park
diodes at half size as well (pmos 18 um, nmos 6 um) the diode carries between a half and two and a half times the
bias diode's current density, so pdump stays 107 mV below pbias and ndump 104 mV above nbias at ff_hot, and the
static part gives UP against DN 2.32 %.

The sheet now has both, together with the cascode on the DN copy (see Charge pump code linearity at iref / 8).
The full bench on the sheet's netlist (`ngspice -b charge_pump.sp`, ff_hot run started at 08:16 UTC) gives at
ff_hot:

| Figure | Before | Now |
|---|---|---|
| Near-lock UP, codes 17, 12, 24 (%) | 109.6, 110.7, 109.1 | 101.7, 101.7, 102.7 |
| Near-lock DN, codes 17, 12, 24 (%) | 113.8, 115.3, 112.7 | 101.2, 102.7, 102.2 |
| Net charge of a locked cycle, codes 17, 12, 24 (fC) | 2.02, 2.31, 1.89 | 0.39, 0.43, 0.36 |
| UP against DN, out 0.55 to 1.15 V (%) | 11.33 | 2.45 |
| Code error, codes 8 to 31 (%) | 8.89 | 2.30 |
| pbias move during a near-lock pulse, worst code (% of overdrive) | 3.13 | 2.46 |
| Leakage at out (nA) | 11.8 | 6.4 |

Every ff_hot figure with a target now meets it but the code error, which the UP legs set (see Charge pump code
linearity at iref / 8). The feed and the follower of the copy cascode together cost about 20 uW at tt (static power at code 16 from
234 to 254 uW, against 300 uW).
