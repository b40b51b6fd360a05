# Hold bench pump decks

The hold bench needs, at both extremes and at every trim code that a calibration picks at either extreme, the
pump's static UP and DN currents against vctrl and the fractions of them that the normal pump delivers near lock.
The moved loop reads the normal legs only, because it is judged in tracking.

## What runs

| Part | Before (commit ec7f7da) | Now |
| --- | --- | --- |
| Static currents | One deck a code and extreme (`pump_currents` of the blocks bench), each with UP and DN swept with boost off and on | One deck an extreme with every picked code in it (the trim bits set by `alter`), as `pump_currents` now runs for every bench |
| Near-lock pulses at -40 C, 1.89 V | One normal-pump deck a code | Decks at the least, the middle and the most picked code. The codes between take fractions interpolated linearly in code between the nearest simulated codes, for each sign |
| Near-lock pulses at 125 C, 1.71 V | One normal-pump deck a code | Unchanged |

The static deck holds every code in one run. Its currents came out equal to the last digit to those of the decks of
one code each, at both extremes and all six codes at tt. A trial without the boosted sweeps took about half as
long (8.1 s against 15.9 s for six codes), but the corner files that the bench writes then lacked the boost legs
and could not be loaded, so the boosted sweeps stay.

The middle code checks the line. When its fractions lie more than 0.5 point off the line through the end codes
for either sign, the bench runs every picked code at that extreme and interpolates none. The bench prints the
departure, the codes that were simulated and those that were interpolated, and marks each interpolated code.

Interpolation is not used at 125 C and 1.71 V. In the fresh-clone CI run started 20:35 UTC on 23 December, the
codes between the ends lay up to 1.0 point (tt), 6.7 points (ss) and 11.7 points (ff) off the line through the
end codes there, and single codes stood apart from both neighbours (up 96.0 % at ss code 14 between 102.9 % and
101.9 %, and 88.2 % at ff code 12 against 101.3 % at code 13). No interpolation predicts such a code. At -40 C and
1.89 V every code of that run lies within 0.36 point of the line through the least, the middle and the most code.

## Before and after at tt

Both runs are at tt with `--jobs 2`. The CI run was made on the tree at commit ec7f7da. The run of 22:17:32 UTC was
made on that tree with the interpolation and a static deck without the boosted sweeps, and the run of 22:37:47 UTC
(`signoff sim signoff/soncorepll.toml hold --corner tt`) with the bench as it now stands, the boosted sweeps back in
the one static deck. The pump part alone was also rerun as committed at 22:28:30 UTC at the same six codes, for its
time on the same machine.

| Figure | CI run, 20:35 UTC | 22:17:32 UTC | 22:37:47 UTC |
| --- | --- | --- | --- |
| hold_margin_mv | 48.0 | 48.0 | 48.0 |
| hold_cold_to_hot_mv, hold_hot_to_cold_mv | 48.0, 52.4 | 48.0, 52.4 | 48.0, 52.4 |
| bw_mhz least, most | 1.3405, 2.7718 | 1.3405, 2.7704 | 1.3405, 2.7704 |
| pm_deg least, most | 60.233, 60.869 | 60.237, 60.869 | 60.237, 60.869 |
| gain_factor least, most | 0.5949, 1.5652 | 0.5949, 1.5643 | 0.5949, 1.5643 |
| bench_cpu_min | 24.04 | 16.27 | 16.75 |

Every band and trim pick, lock voltage and margin of the 19 hold cases is equal, and all 96 ring points are equal
to the printed digit. Across the 19 moved loops bw_mhz moved by at most 0.068 %, pm_deg by 0.005 degree and
gain_factor by 0.0011. The moves come from cold codes 15, 18 and 19, whose interpolated fractions lie within 0.13
point of the simulated ones of the committed deck. Every simulated fraction and static current is equal to the
last digit to the committed bench's.

| Pump part at tt | Committed, 22:28:30 UTC | Now, 22:17:32 UTC |
| --- | --- | --- |
| Static decks | 12, 61.3 s | 2, 25.8 s |
| Pulse decks | 12, 250.2 s | 9, 165.5 s |
| CPU minutes | 5.19 | 3.18 |

The seconds are the wall times that the runs logged, two at once. Most of the fall in bench_cpu_min from the CI
run comes from the ring runs, which took the operating-point guess and ran on a less loaded machine, and not from
the pump.

At ss and ff the change was not run. On the CI run's fractions it would leave out 6 of 18 pulse decks at ss and 8
of 22 at ff, and the interpolated cold fractions would lie within 0.17 point (ss) and 0.36 point (ff) of the
simulated ones.
