# Bench time

The blocks bench took 20.5 to 25.5 minutes of wall time a corner in the runs started at 03:13 UTC on 23 December,
and 23.3 to 30.2 minutes in the fresh-clone CI run started at 05:27 UTC, against a third of its 36-minute limit.
The loop bench took 31.7 to 36.7 minutes against a third of its 45. CI took 63 to 70 minutes on 8 cores against
the 30 that the plan aims at.

## Where the time goes

A run of the blocks bench at tt started at 07:19 UTC, beside one loop bench, took 27.2 CPU minutes of ngspice.
The parts below add up the times that each ngspice run logged:

| Part | Minutes |
| --- | --- |
| Eight band curves, eight vctrl points each | 10 |
| Divider restart | 0.8 |
| Static pump currents at four codes | 0.8 |
| Near-lock pulse runs at four codes | 5.6 |
| Bands picked at the extremes, six points each, in two rounds | 11 |

Each ring run holds the bias, the ring, the clock buffer and the divider, 430 transistors of which the divider has
278, and the divider takes about two thirds of the transient time. `signoff run` plants each circuit fault in a
copy and reruns the blocks bench at all three corners for the bandwidth row, so CI ran the blocks bench nine times,
and the extremes of the hold row, which no fault aims at, took a third of each run.

In the loop bench at tt (started 07:19 UTC), every open try and transistor run is ten reference cycles at 5 ps on
every transistor, 6.4 to 9.1 minutes each on the loaded machine. The first pair of tries was placed for a
speed-up at the fine step of 0.06 % plus half the lead-in's offset from the fitted curve, which the ring showed
before its off band plates got their mid-supply level. The ring now runs 0.011 % (tt), 0.029 % (ss) and 0.034 %
(ff) faster at the fine step than the lead-in says (runs started at 07:19 and 07:42 UTC), so the guess was 430 to
1470 ppm high at every corner, and every corner needed a secant try as a third stage.

## Attempts

1. A capacitor of 20 fF in place of the divider on the clock buffer's divider output, in the ring runs only. It
   saved 26 % of a band's run time, but moved band 6 at tt by -0.18 to +0.16 % over the vctrl points (runs started
   at 07:38 UTC), so the divider's load is more than its input capacitance. Not adopted.
2. The hold row moved to a bench of its own, `benches/hold.py`, which simulates every band at both extremes, with
   the taps, the filter and the divider's restart lag measured there. The fault runs for the bandwidth row now run
   the blocks bench without the extremes, and the hold row no longer scales the curves of bands that it did not
   simulate. Adopted.
3. The loop bench's first pair of tries placed for a fixed speed-up of 0.025 %, so that the pair brackets
   N x 50 MHz at every corner and the secant stage is left out. Adopted.

## After the changes

In the runs started at 07:55 UTC on 23 December, nine benches side by side on 8 cores (blocks, hold and loop at
tt, ss and ff), every loop bench found its vctrl in two tries, the blocks and hold figures came out as before,
and the loop rows moved a little with the chosen vctrl (model agreement 10.6 to 10.5 % at ss and 6.0 to 5.8 %
at ff, worst stepped edge 82.5 to 88.0 ps at ff).

| Bench | CPU minutes | Wall minutes |
| --- | --- | --- |
| blocks | 15.9 to 21.7 | 25.3 to 32.0 |
| hold | 16.6 to 22.5 | 23.7 to 31.0 |
| loop | 38.7 to 39.4 | 38.2 to 39.7 |

The blocks bench lost a third of its work and the loop bench about 10 CPU minutes a corner, but the nine benches
together still need about 240 CPU minutes, so none of them reaches a third of its limit with all corners running
at once, and CI stays over its 30 minutes. The benches' times stand in `signoff/pending` (blocks_bench_time,
hold_bench_time, loop_bench_time_slower_machine, ci_time).

The fresh-clone CI run started at 12:50 UTC on 23 December took 50 minutes (63 to 70 before), with the spec
group at 32.7 minutes, the loop benches at 31.1 to 32.6, the blocks benches at 18.5 to 25.0 and the hold benches
at 12.4 to 21.2, and the faults at 16.9 minutes (28 before).

## Budgets of 180 CPU minutes

The plan now gives the whole of CI 180 CPU minutes of ngspice (loop 18, blocks 8 and hold 6 a corner, faults 50 in
all), so that CI ends within 30 minutes on 8 cores and within 100 on 2. A count from the ngspice logs of the CI
run of 12:50 UTC put it at about 356. The changes below were each adopted on a before-and-after run of one bench
at one corner, and each bench's own note gives the runs.

| Change | Bench | Shown on |
| --- | --- | --- |
| The ring runs load the divider output with the divider's control cell and first 2/3 cell instead of the whole chain, which halves their CPU time. Every point of the eight bands stayed within 0.0043 % (tt), 0.00006 % (ff) and 0.000000004 % (ss) of the whole chain | blocks, hold, loop | ring runs at tt, ss and ff, started 16:52 to 17:00 UTC |
| `.spiceinit` placed by an atomic rename, so no run reads a truncated copy (doc/notes/bench-spiceinit-race.md) | all | the same runs |
| The pump's code sweeps run without the ring and the fit filters, within 5 ppm | blocks | blocks-bench-time.md |
| The boosted pump in a short deck of its own at 20 ps, the normal pump alone after three aligned pairs | blocks | blocks-bench-time.md |
| No divider restarts at the extremes, and only the bands that a calibration asks for | hold | hold-bench-time.md |
| Open tries of four cycles and a confirm run of twelve at 10 ps, transistor runs at 10 ps sharing their part before the step, settling stretch at 50 ps with its last 40 cycles at 10 ps | loop | loop-bench-time.md |

The loop bench's ngspice iterations fell by about a third, but with other benches on the machine each iteration
cost 1.6 times as much as alone. The hold bench gained the pump's pulse decks at both extremes for the bandwidth
after a move, which cost as much as its other savings. None of the three benches reaches its budget, and the
figures stand in `signoff/pending`.
