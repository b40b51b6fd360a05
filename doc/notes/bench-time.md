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

## Second pass

The fresh-clone CI run started at 20:35 UTC on 23 December, on the tree of the first pass, took 42 minutes and
281 CPU minutes. Its benches took 209 CPU minutes in the spec group (loop 95.7, hold 65.9, blocks 47.9) and 66 in
the two circuit faults. The changes below were each adopted on a before-and-after run, and their notes give the
runs.

| Change | Bench | Shown on |
| --- | --- | --- |
| The open run's tries run the ring alone at 10 ps from its operating point, about a fifteenth of a try on every transistor, and the confirm run on every transistor still sets the level. The ring gain that the model takes from the tries now agrees with the ring curve within 0.1 % | loop | loop-open-tries-ring.md, tt run started 22:36 UTC |
| The ring runs start each operating point from a saved state of their condition, with the divider's control cell and first 2/3 cell held in the state that stepping from zero reaches, which leaves about 12 % fewer iterations a point. All 64 points of the eight bands stayed within 0.0009 % of the CI run at tt, ss and ff | blocks, hold, loop | ring-run-start.md, runs started 22:56 to 23:01 UTC |
| The pump's static currents at every code that a bench needs come from one deck, with the same currents to the last digit | blocks, hold | hold-pump-decks.md, tt run started 22:37 UTC |
| At -40 C and 1.89 V the hold bench runs the near-lock pulses at the least, middle and most picked code and interpolates the rest. At 125 C and 1.71 V every code runs, because single codes there depart by up to 12 points from their neighbours (`charge_pump_hot_near_lock` in `signoff/pending`) | hold | hold-pump-decks.md, tt runs started 22:17 and 22:37 UTC |

In the fresh-clone CI run started at 23:05 UTC on 23 December the blocks figures came out equal to those of the run
of 20:35 UTC except one bandwidth at tt (1.9621 against 1.9622 MHz), the hold bench's margins were equal and its
bandwidths and gain factors moved by at most 0.07 % and 0.12 %. The loop moved by at most 0.72 ps on every
settling figure, by at most 0.57 ps on spe_ps, and by 0.66 points on step_error_pct at tt, 0.46 of them from the
corrected ring gain. The worst stepped edge at ff moved by 11 ps with the confirm run's rate error (-122 against
+178 ppm), inside the 200 ps window.

| Bench | CPU minutes, 20:35 UTC | CPU minutes, 23:05 UTC |
| --- | --- | --- |
| blocks, tt, ss, ff | 13.9, 14.1, 19.9 | 11.3, 11.3, 19.9 |
| hold | 24.0, 19.5, 22.3 | 19.6, 14.0, 20.9 |
| loop | 32.2, 30.4, 33.2 | 24.2, 23.1, 27.1 |
| two circuit faults | 65.8 | 74.6 |
| CI, CPU minutes of every command | 281 | 253 |
| CI, wall minutes | 42 | 42 |

A second fresh-clone CI run of the same benches, started at 00:23 UTC on 24 December, gave every figure to the last
digit and took 38 minutes (spec group 22.7, faults 14.0) and 233 CPU minutes, with the benches at 161 CPU minutes in
the spec group (blocks 39.2, hold 50.2, loop 71.5) and 66.2 in the faults. Between the two runs the CPU minutes of
one bench at one corner differ by up to 18 %, with the machine's load.

The saving went mostly to the loop bench, and the faults ran slower. In both runs the faults' reruns of the blocks
bench at ff took 17.5 to 17.7 CPU minutes and close to 10 minutes of wall time each, and the faults ran one after
the other, so with two ngspice processes at once they left cores idle. A fresh-clone CI run started at 23:52 UTC
with the blocks bench at four processes at once was stopped after its spec group: there the blocks bench took
14.8, 14.7 and 24.9 CPU minutes (11.3, 11.3 and 19.9 at two), and the loop benches ended 2.9 to 3.1 minutes later,
so the bench stays at two.

What is left is the work itself. At tt the ring runs take about three quarters of the blocks bench, and the
eight bands of eight points each start from an operating point where the ring does not run, so each point spends
15 ns of its 21 to 32 ns settling the ring's supply node. The loop bench's confirm run and two transistor runs, all
on every transistor at 10 ps, take about 13 of its CPU minutes at tt when run alone. Neither fits the plan's budget
without a change to the run form that the plan fixes, and the figures stand in `signoff/pending` with this note.

## Corner files and the main command

`make corners` writes the three corner files with the blocks bench, which also runs the pump at all 31 codes there.
Side by side at two ngspice processes each, the runs started at 03:27 UTC on 24 December took 10.43 (tt), 10.86
(ss) and 20.40 (ff) CPU minutes and 6.2, 6.9 and 12.4 minutes of wall time. The digest of one corner's inputs
takes about 0.05 s of CPU time, and the logic bench, now with its corner check and the count check, took 36 s of
CPU time (run at 03:40 UTC).

`make lock` from a fresh copy with an empty HOME, started at 03:06:59 UTC on 24 December at tt, exited 0 in 12.7
minutes, with the netlists, the header and the Verilator build. The loop bench took 21.83 CPU minutes and 12.5
minutes of wall time, with the corner runs on six more cores for most of it, and gave the judged figures of the
fresh-clone CI run started at 01:44 UTC to the last digit.

The fresh-clone CI run started at 03:41 UTC on 24 December, with the same benches and every judged figure of the
01:44 run, took 40 minutes of wall time (spec group 24.6, faults 14.3) and 248 CPU minutes. The benches took 174.2
CPU minutes in the spec group (blocks 11.2, 11.0 and 20.0; hold 19.3, 14.0 and 21.1; loop 25.7, 24.0 and 27.9 at
tt, ss and ff) and 67.0 in the two circuit faults. At that figure a 2-core machine would need at least 124 minutes,
over CI's 120. The same loop bench alone at tt (`make lock`, 04:22 UTC) took 23.3 CPU minutes against 25.7 in CI.
