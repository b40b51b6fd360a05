# Loop bench over its CPU budget

## Seen
The loop bench took 37 to 40 CPU minutes a corner against its budget of 18. At ss alone (run of 17:02 UTC on
23 December) it took 30.6 CPU minutes and 13.0 of wall time. Two open tries and two transistor runs, each of ten
reference cycles at 5 ps on every transistor, took 22 of those minutes, and the settling run at 20 ps and its
judged window at 5 ps another 6.

## Cause
Every open try was as long as the rule it served (ten cycles), and the search ran the four transistor decks at
the 5 ps step of a jitter run, although the open run and the transistor runs judge only frequency and timing. The
stepped and unstepped runs simulated their common part twice.

## Fix
The bench now runs the open search, the transistor runs and the settling run as follows.

| Part | Before | Now |
| --- | --- | --- |
| Open search | Tries of ten cycles at 5 ps | Short tries of four cycles at 10 ps, read over cycles 2 to 4, then a confirm run of twelve cycles at 10 ps read over its last ten |
| Transistor runs | Two runs of ten cycles at 5 ps | One shared part up to 2 ns before the earlier third edge, continued twice, at 10 ps |
| Settling stretch | 20 ps | 50 ps up to 40 cycles before the end |
| Judged window and the 20 cycles before it | 5 ps (judged window only) | 10 ps |
| Lead-in | 20 ps | 20 ps |

The transistor runs start from the state that the confirm run saves. A short try serves the search only, because
a start-up creep reads differently over cycles 2 to 4 than over ten cycles. The short tries aim off 1 GHz by the
expected creep (`OPEN_CREEP`, the confirm run's rate less the short tries' at one level), and the confirm run is
placed where the line through the two nearest short tries meets that aim. A confirm run that misses 0.02 %
replaces the expected creep by the one that it read, and the search goes on, for at most three confirm runs.

The judged window keeps a finer step than the stretch, and so do the 20 cycles before it. The PFD's offset
moves with the step, so the phase error at the end of a 50 ps stretch is not the one at 10 ps. At ss the change
moved it by 3 ps, but at tt in band 5 it moved it from -43.3 ps to -21.4 ps, and the loop took about 12 cycles to
settle again. With the judged window alone at 10 ps the tt run of 17:59 UTC read tie_pp_ps 19.3 and lock_drift_ps
16.8, which were this transient and not the loop's TIE. From the same saved stretch of the ss run of 17:02 UTC,
the judged window at 50 ps moved settling_spe_ps by 3.2 ps and the worst lock edge by 2.9 ps, which is outside the
tolerance of 2 ps, while 10 ps moved them by 0.9 ps and 0.2 ps (runs of 17:18 UTC).

| Judged window from one stretch, ss | 5 ps | 10 ps | 50 ps |
| --- | --- | --- | --- |
| settling_spe_ps | 55.84 | 56.74 | 59.05 |
| tie_pp_ps | 6.49 | 5.66 | 7.03 |
| lock_worst_ps | 58.45 | 58.65 | 61.36 |
| Analysis time | 134 s | 69 s | 20 s |

## Before and after at ss
Both runs were made at ss, alone on the loop bench's three workers. The "after" run carried the search of the table
above except its first guess, which then aimed the short tries at 1 GHz, so it needed a second confirm run. In the
same interval the pump's pulse decks were changed to take the boosted fractions net of an aligned pair, which moves
the settling comparison and nothing that the transistor runs judge.

| Figure | Before (17:02 UTC) | After (17:30 UTC) | Moved |
| --- | --- | --- | --- |
| locked | 1 | 1 | |
| spe_ps from the transistor runs' charge line | 68.48 (read afterwards from the stored runs) | 70.37 | +1.9 ps |
| settling_spe_ps | 55.84 | 56.85 | +1.0 ps |
| tie_pp_ps | 6.49 | 5.98 | -0.5 ps |
| power_mw | 2.6107 | 2.6114 | |
| step_error_pct | 10.82 | 10.07 | -0.74 points |
| Stepped run: count, periods, ring edges | 10, 10, 20 to 20 | 10, 10, 20 to 20 | |
| Stepped run: worst edge | 75.3 ps | 63.0 ps | |
| Plate move ratio | 1.113 | 1.113 | |
| Open point | 0.744646 V, -171 ppm at 5 ps | 0.745158 V, +2 ppm at 10 ps | |
| Open tries, confirm runs | 2, none | 3, 2 | |
| bench_cpu_min | 30.61 | 33.70 | |
| Wall time | 13.0 min | 22.8 min | |

step_error_pct moved by 0.74 points, past the tolerance of 0.5 points. The two runs start the transistor runs at
different open points (the ring at 10 ps runs about 0.028 % slower than at 5 ps, so the same level that read
-171 ppm at 5 ps reads -449 ppm at 10 ps), and the unstepped run's phase error drifts over its ten cycles by 43 ps
before and 28 ps after, so the change of step and the change of start are not separated by these two runs.

The "after" run took more CPU time than the "before" run. Six ngspice processes of other benches shared the
machine during it, against three during the "before" run, and each Newton iteration of the confirm run took 2.5 ms
against 1.8 ms in the "before" run's tries. The iterations themselves fell from 644 to 355 a nanosecond of
transistor time at 10 ps. The second confirm run and its short try cost 7 of its 33.7 minutes.

## Runs on the final form
The ff run of 18:57 UTC took 27.8 CPU minutes and 17.4 of wall time. Its creep was -22 ppm, so it also needed a
second confirm run. The creep of the three corners (-22 ppm at ff, -151 ppm at tt, -383 ppm at ss) spans more
than the tolerance allows one expected value to cover with margin.

The tt run of 18:31 UTC took 30.2 CPU minutes and 19.8 of wall time, in band 5 at trim 19 (the note on the logic's
cold-start codes). Its short tries bracketed the aim, and its first confirm run read +227 ppm, because the creep at
tt is -151 ppm against -383 ppm at ss, so a second confirm run was needed. The open run took 14.8 minutes of
analysis, the transistor runs 7.9 and the settling run 4.7. Summed over every deck, the transient iterations fell
from 1112 thousand (ss, 17:02 UTC) to 754 thousand (ss, 17:30 UTC) and 744 thousand (tt, 17:59 UTC), while the time
of an iteration rose from 1.6 ms to 2.6 and 2.7 ms with the other benches on the machine.

The bench stays over its 18 minutes. Each confirm run of twelve cycles costs about 90 thousand iterations (about
2.5 CPU minutes at the "before" run's rate), so a first guess of the creep that misses by more than the tolerance
costs a quarter of the budget.

## Later
The short tries on every transistor were replaced by tries of the ring alone, which left the loop bench at 23.1 to
27.1 CPU minutes a corner in the CI run started at 23:05 UTC on 23 December (the note "Open tries on the ring
alone").
