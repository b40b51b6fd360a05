# Blocks bench time

The blocks bench has 8 CPU minutes a corner, because each circuit fault that must move a model row reruns it at
three corners. Its ring runs keep their 25 ps step and their eight vctrl points, so the savings come from the pump's
decks.

## Where the time went

The run started at 17:01 UTC on 23 December at tt, on the tree as it stood before the changes below, took 9.88 CPU
minutes. Its ngspice runs logged these times (wall time of each run, two at once):

| Part | Seconds |
| --- | --- |
| Eight band curves | 367.6 |
| Divider restart | 31.1 |
| Taps and filter fit | 1.1 |
| Static pump currents at four codes | 35.3 |
| Near-lock pulse runs at four codes, both pumps in one deck | 158.2 |

## Changes

1. The boosted pump has a deck of its own (see Charge pump boosted offset), at a largest step of 20 ps. The normal
   deck holds the normal pump alone, and `measure_delivered` runs only that deck when it is given
   `boosted=False`, which the hold bench uses.
2. The normal deck settles on three aligned pairs instead of six and stops 1 ns after its last charge window. At
   tt, code 16, up and dn moved by 0.04 and 0.00 point, and at ss, code 16, by 0.19 and 0.09 point. The deck
   went from 20 701 to 14 417 time points, and the boosted deck has 5 254.
3. The code sweeps of the static pump currents run without the ring and the filters of the impedance fit
   (`pump_deck` in `benches/blocks.py`). Every point of these DC sweeps needs a gmin stepping, and the ring
   doubled its cost. The ring draws on ibias and not on iref, and the currents stayed equal to every printed digit
   at tt, within 4.2e-6 at ss and within 2.2e-8 at ff (code 16). A code's sweep went from about 8.8 s to 2 to 3 s.
4. bench_cpu_min is printed on every exit after a simulation, a failure included.

The taps keep their own deck with the ring in it.

## Tried and not adopted

The normal deck at a 20 ps step read up 1.2 points high at tt, and at 50 ps 6.7 points. Gear integration at 10 ps
moved dn by 0.6 point, and a tighter trtol with a 40 or 100 ps step moved both fractions by 3 to 9 points. The
normal fractions rest on about 4 fC between the 100 ps and 300 ps leads, so they follow the step closely and keep
10 ps. Two warm pairs moved up by 0.32 point at ss. Restarting the divider one reference period earlier saves a
fifth of its run but moved the restart lag at tt from 1.803 to 1.818 ns. Larger Newton limits (itl2), a coarser
gmin factor and a 1 TΩ shunt on every node did not remove the gmin stepping of the code sweeps.

## Result

The machine was shared with other benches, so the ring runs took longer in the later runs (498 s at tt against
368 s before), and bench_cpu_min rose with the load.

| Run start (UTC, 23 December) | Corner | Tree | bench_cpu_min | Rings (s) | Pump and pulses (s) |
| --- | --- | --- | --- | --- | --- |
| 17:01 | tt | before | 9.88 | 367.6 | 193.5 |
| 17:47 | tt | after | 11.05 | 498.1 | 104.5 |
| 17:53 | ss | after | 11.21 | 464.0 | 150.9 |
| 18:00 | ff | after | 16.47 | 711.2 | 201.3 |

Scaled by the ring runs' ratio, the tt run after the changes comes to about 7.9 CPU minutes at the load of the
run before, of which the ring runs are 6.1. This is an estimate and not a run. ss and ff pick five codes each, so
their pump decks cost a quarter more than at tt. At ff the ring runs alone took 711 s. How much of that is the
load and how much the faster bands (up to 2013 MHz) was not separated, but the bench misses its 8 minutes at ff
whatever the pump decks cost, and none of the three runs above meets it as measured. What is left is in the ring
runs, whose step and points stay as their tolerance requires.

The ring and pump columns add the times that each ngspice run logged, as in the first table.

Every judged figure at tt stayed within its tolerance. fmin_mhz (412.94), fmax_mhz (1562.59), overlap_pct (27.49),
unreachable_n (0), lock_time_us (18.260) and every band and trim pick are identical, pm_deg is identical to three
decimals, bw_mhz moved by at most 0.0004 MHz, pump_near_min_pct stayed at 97.91 and pump_near_max_pct went from
99.33 to 99.36.
