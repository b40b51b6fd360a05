# Open tries on the ring alone

## Seen
In the fresh-clone CI run started 20:35 UTC on 23 December the loop bench's two short tries at tt, four reference
cycles each on every transistor of the loop at 10 ps, took 312 s of analysis each, and the open search as a whole
(lead-in, tries and confirm run) 22.2 of the bench's 32.2 CPU minutes. The tries serve only the search: the level
is taken from the confirm run.

The short tries also gave the model its ring gain, 832.3 MHz/V at tt, against 820.7 MHz/V from the bench's own ring
curve at the same level. Over cycles 2 to 4 each try still carried the start-up creep of the lead-in's state, and
that creep did not drop out of the slope between the two levels as assumed.

## Fix
A try now runs the ring alone (`ring_try`): the bias cell, the ring, the clock buffer and the ring runs' load (the
divider's control cell and first 2/3 cell), from its operating point at the try's level for 45 ns at 10 ps, read
after 15 ns as in the ring runs. It needs no lead-in state, so the tries start beside the lead-in, around the level
where the ring curve crosses 1 GHz. The confirm run of twelve cycles on every transistor is unchanged and still
decides the level.

At one level the ring alone at 10 ps read +122 ppm (tt), -156 ppm (ss) and +128 ppm (ff) against the CI run's
confirm runs (runs started 22:33 UTC on 23 December, levels and rates from the CI run of 20:35 UTC). In the ring run
the divider's control cell rests in one state, where in the loop it cycles through its states, and the ring's
loaded rate differs by up to 0.05 % between those states. So the tries aim at 1 GHz itself (`OPEN_CREEP` = 0), and
a confirm run that misses the 0.02 % rule corrects the aim by what it read.

## Before and after at tt
Before is the tt loop bench of the fresh-clone CI run started 20:35 UTC on 23 December, nine benches side by side.
After is `signoff sim signoff/soncorepll.toml loop --corner tt`, started 22:36 UTC, alone beside one hold bench.

| Figure | Before | After |
| --- | --- | --- |
| Band, trim | 5, 19 | 5, 19 |
| Tries, confirm runs | 2, 1 | 3, 1 |
| open_vctrl_v | 0.920785 | 0.920583 |
| open_rate_error_ppm | +47.9 | -118.2 |
| open_gain_mhz_v | 832.3 | 819.9 |
| locked | 1 | 1 |
| spe_ps | 33.35 | 33.24 |
| settling_spe_ps, tie_pp_ps | 23.42, 2.56 | 23.42, 2.56 |
| power_mw | 3.1040 | 3.1039 |
| step_error_pct | 7.17 | 7.79 |
| transistor_worst_ps | 62.2 | 68.7 |
| bench_cpu_min | 32.15 | 23.56 |

Each try took 20 to 28 s of analysis against 312 s. The settling run is the same run, and its figures did not move.

step_error_pct moved by 0.62 points, more than the half point that the plan allows a cheaper run form. The model
side of the after-run was rerun on the stored transistor runs with three ring gains (script run at 22:52 UTC):

| Ring gain of the model | step_error_pct |
| --- | --- |
| 819.9 MHz/V, the tries of the ring alone | 7.79 |
| 820.7 MHz/V, the ring curve at 25 ps | 7.76 |
| 832.3 MHz/V, the earlier short tries | 7.33 |

So 0.46 points of the move come from the gain, which now agrees with the ring curve within 0.1 %, and 0.16 points
from the new level. The change is adopted with the gain read this way. transistor_worst_ps moved with the level's
rate error (-118 ppm against +48 ppm), which adds about 3.3 ps a cycle to the unstepped run's drift, and stays
far inside the 200 ps window.
