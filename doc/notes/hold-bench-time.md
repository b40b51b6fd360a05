# Hold bench time

The hold bench simulates the ring at -40 C and 1.89 V (cold) and at 125 C and 1.71 V (hot) at the corner's
process, calibrates every N at one extreme and finds the lock voltage at the other. Each ring run is one band at
six vctrl points from 0.5 V to 1.2 V, at the 25 ps step of the blocks bench's ring runs. The bench now also
simulates the pump at both extremes at every code that a calibration picks at either extreme, for the bandwidth
and phase margin after the move.

## Changes

| Change | Saving at tt | Adopted on |
| --- | --- | --- |
| The divider's restart lag is taken as 1 ns instead of being simulated at each extreme | 1.2 CPU minutes (two runs of 32.5 s and 39.3 s) | runs of 17:01 and 17:11 UTC at tt |
| Only the bands that a calibration at either extreme asks for, by the curve counts or by the logic's own cold start, and the bands picked at the other extreme, are simulated | none at tt, 4 of 16 ring runs at ss (3.0 CPU minutes in the run of 18:02 UTC), 1 of 16 at ff | runs of 17:25 and 18:02 UTC at ss |

The restart lag is fixed because the band picks and margins of this bench were identical at tt, ss and ff with
lags of 0, 1 and 3 ns. The lags that the old bench measured at tt were 1.663 ns (cold) and 0.893 ns (hot).

The bands are found in passes. The first pass simulates band 0, in which the logic runs until its search starts,
and band 4, the first band of the search. Each later pass simulates the bands that the calibrations at either
extreme then ask for, and a last pass adds the bands picked at one extreme that the other extreme lacks. A
calibration that asks for a band that is not simulated raises an error inside the model, so no band is ever
estimated. The logic asks for more bands than the curve counts do, because its search sets the next bit a few
cycles before it clears a rejected one. At tt every band at both extremes was asked for, so the saving there is
nil. Each ring run is the same deck as before, and every point of every band came out bit for bit equal.

## Before and after

| Run (UTC start, 23 December) | Corner | Tree | CPU minutes | Wall minutes | hold_margin_mv |
| --- | --- | --- | --- | --- | --- |
| 17:01:36 | tt | as it was at the start, `--jobs 2` | 11.95 | 6.07 | 48.0 |
| 17:11:50 | tt | fixed lag, bands in passes, pump runs at the extremes, `--jobs 2` | 16.99 | 9.19 | 48.0 |
| 18:02:00 | ss | as it was at the start, `--jobs 1` | 13.94 | 13.98 | 15.0 |
| 17:25:38 | ss | fixed lag, bands in passes, pump runs at the extremes, `--jobs 2` | 16.99 | 9.13 | 15.0 |

At tt every band and trim pick (curves and logic, both directions), every lock voltage to 0.1 mV and every margin
were equal before and after, and each of the 96 ring points was equal to the last digit. At ss the 12 bands
that were simulated (bands 1 cold and 1, 2 and 3 hot were left out) gave the same points as before to the last
digit, and every pick, lock voltage and margin was equal. The old bench measured restart lags of 1.709 ns (cold)
and 1.975 ns (hot) at ss.

## Where the time goes

The runs below are on the final bench. The ring runs are the same decks in every run, yet they took 10.4 CPU
minutes at tt at 17:11 UTC and 14.3 at 18:03 UTC, because the machine was shared with other benches.

| Part | tt (18:03:25 UTC, `--jobs 1`) | ss (18:25:19 UTC, `--jobs 2`) | ff (17:36:27 UTC, `--jobs 1`) |
| --- | --- | --- | --- |
| Ring runs | 14.3 min, 16 runs | 8.9 min, 12 runs | 13.0 min, 15 runs |
| Static pump runs, one a code and extreme | 1.1 min, 12 runs | 2.0 min, 18 runs | 2.3 min, 22 runs |
| Near-lock pulse runs of the normal pump, one a code and extreme | 3.5 min, 12 runs | 6.4 min, 18 runs | 7.1 min, 22 runs |
| Taps and filter | 0.06 min | 0.10 min | 0.07 min |
| bench_cpu_min | 18.97 | 17.41 | 22.43 |
| Wall minutes | 19.07 | 9.40 | 22.54 |

The 6 CPU minutes a corner is out of reach with the pump runs. The pulse runs alone take 3.5 to 7.1 minutes,
because the pump must be simulated at both extremes at every code picked at either extreme (6 codes at tt, 9 at
ss, 11 at ff). The moved loop needs the code's current at the other extreme, and the gain factor needs it at the
calibrating extreme too. The static pump run of one code took 2.8 to 12.1 s in these runs, and half of its DC sweeps are of
the boost legs, which the hold bench does not use. Without the pump runs the bench would take the ring runs' 8.9 to 14.3
minutes, which the six points of every band asked for set.

## What was not tried

A band that only the search counts is read at vmid alone, where the monotone cubic through the points depends on
the four points around vmid. At tt that would leave out 11 of the 96 ring points (bands 0 and 7 at both extremes,
band 6 cold and band 1 hot in part), about 1.2 CPU minutes. The missing points would then have to be run in
separate decks when a later pass needs them, and a point's frequency was not shown to be independent of the other
points in its deck, so this was not tried.
