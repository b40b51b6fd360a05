# Ring runs: operating point and the divider's state

## Seen
Every operating point of a ring run, one for each vctrl point, failed its direct Newton iterations from the zero
starting point, failed its dynamic gmin stepping and ended in true gmin stepping: about 1660 Newton iterations,
against about 4700 for the point's transient at ff, band 4 (runs started 22:11 to 22:19 UTC on 23 December).

A first start from a plain operating point as a nodeset for every node cut that to about 30 iterations, but moved
the ring curves at ff by up to 0.023 % against the CI run of 20:35 UTC (band 4 at 1.2 V, 1410.2 against
1410.5 MHz). The two runs had reached different states of the divider's control cell (hold, stop and their
neighbours at the other rail), which is bistable at the operating point with the ring held. The cell's first 2/3
stage toggles in both states, but the ring's loaded rate differs by up to 0.05 % between them.

## Fix
`operating_guess` in benches/simulate.py saves, once a run folder and condition, the state that the stepping from
zero reaches in band 0 at 0.85 V. The ring runs hold every node of the divider's control cell and first 2/3 cell
there (.ic), and take the other inner nodes as a nodeset, which only starts the iterations. The operating point
then ends in dynamic gmin stepping, at about 870 iterations, which leaves about 12 % fewer iterations a point.
Holding only the 16 nodes whose state differed kept the curves to the last bit but needed the full 1660
iterations.

## Runs
All eight bands at the blocks bench's eight points, started 22:56 UTC (ff), 23:00 UTC (tt) and 23:01 UTC (ss) on 23 December,
against the fresh-clone CI run started 20:35 UTC:

| Corner | Largest difference over 64 points |
| --- | --- |
| tt | 0.0007 % |
| ss | 0.0009 % |
| ff | 0.00000001 % |

The bench now also pins the divider's state, which before depended on the path of the stepping. The whole divider
in the loop cycles through its states, so neither held state is the loop's own, and the open run's confirm run on
every transistor keeps setting the rate that the transistor runs start from.
