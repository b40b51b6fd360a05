# Charge pump net charge of a locked cycle at ff

The eighth aligned pair in a row nets -0.68 fC (code 17) and -1.14 fC (code 24) at ff (fast devices, -40 C,
1.89 V), against the 0.5 fC that the static phase error budget allows. ss sits at +0.41 to +0.44 fC.

## Cause

The imbalance is already in single pulses. A probe run of the bench's first cycles at ff, code 24, on the sheet
with the copy cascode and the park feed (08:38 UTC) gives 12.23 fC for one UP pulse and 13.25 fC for one DN
pulse, and the eighth aligned pair nets -1.04 fC (the full bench gives -1.21 fC, the probe
stops at 205 ns and takes other time steps). The same run at tt (08:39 UTC) gives 9.53 and 9.99 fC. Each leg
draws 10 to 25 fC from out as its source node leaves the park level and returns it after release, so the net is
a small residue of two large transfers, and it grows with the code current at ff (-0.15, -0.61 and -1.21 fC at
codes 12, 17 and 24), as if the DN leg stayed on 30 to 60 ps longer than the UP leg.

The sign follows the temperature and the supply rather than the process. With the present sheet the full bench
gives -1.21 fC at ff and +0.36 fC at ff_hot at code 24, the same devices at -40 C and 1.89 V against 125 C and
1.71 V. That spread of 1.57 fC is wider than the 1.0 fC window, so no change of the switch sizes, which shifts
every corner the same way, can bring both ends inside.

## Attempts

| Attempt | Runs (UTC, 23 December) | ff net charge, codes 17 and 24 (fC) | ss net charge, codes 17 and 24 (fC) |
|---|---|---|---|
| Copy cascode, park feed, half-size park diodes | 08:12, short run | -0.61, -1.21 | +0.23, +0.11 |
| The same, nmos park diode at a third (4 um) | 08:12, short run | -0.50, -1.08 | +0.22, +0.18 |
| The same, pmos park diode at three quarters (27 um) | 08:12, short run | -0.54, -1.10 | +0.32, +0.25 |

The short runs hold the bench's transient at codes 17 and 24 up to the near-lock pairs. A wider park margin on
the nmos side, or a narrower one on the pmos side, delays the DN turn-on against the UP turn-on, but it moves the
net charge by only 0.1 fC and takes the DN near-lock delivery at ff down to 96.3 %. The sheet keeps the half-size
park diodes.

The switch widths were then moved on the sheet's netlist, each with its replicas and its dummy's switch, in short
runs at code 24 started at 08:52 and 08:54 UTC:

| Switch widths | Net charge at ff (fC) | Net charge at ff_hot (fC) | Worst gate line move (% of overdrive) |
|---|---|---|---|
| As drawn, UP 7.5 um, DN 4 um (full bench) | -1.21 | +0.36 | 2.06 (ff), 2.46 (ff_hot) |
| DN switches 3 um | -0.12 | +1.08 | 3.03, nbias at ff |
| UP switches 10 um | +0.40 | +2.02 | 3.67, pbias at ff_hot |

A wider UP switch shifts both ends by 1.6 fC alike. A narrower DN switch shifts ff by 1.09 fC and ff_hot by 0.72
fC, which narrows the spread only to 1.20 fC, and both break the 2.5 % limit on a gate line's move. Neither closes
the miss, and the sheet keeps its widths. The full bench on the sheet (ff run started at 08:16 UTC) gives -0.61,
-0.15 and -1.21 fC at codes 17, 12 and 24, so the miss stays open. The next step is a balance that tracks the
temperature, for example a switch drive or park margin that moves with the supply and the temperature as the
turn-on delays do.
