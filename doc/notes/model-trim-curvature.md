# Trim table and ring curvature

The trim counts measure the chord gain of a band between the vlow and vhigh taps, but the loop crosses over at the
local slope where it locks. The table KG corrects the trim by g, the chord over the local slope at the target's
position in the window, so the table must be made from the ring and ladder that the chip has.

The first table was made from `python3 benches/blocks/ring_sweep.py tt` (and ss, ff) on the ring before its
redesign, with the ideal 20 uA ibias of that script and the ladder's earlier taps (0.657 V and 1.016 V). Those
bands bent strongly, and g ran from 0.57 to 1.88 across the window. Once the blocks bench wrote the corner file of
the redesigned ring at tt, whose bands are nearly straight, that table gave a crossover of 1.37 MHz at N = 16, under
the 1.4 MHz limit (`python3 -m soncorepll.model soncorepll/corners/tt.json`).

The table is now made from the corner files by `make table`, which runs
`python3 -m soncorepll.gentable soncorepll/corners/ff.json soncorepll/corners/ss.json soncorepll/corners/tt.json`.
g is the geometric mean over the 24 band curves, so a curve above the mean by some ratio weighs the same as one
below it by that ratio. It runs from 0.958 to 1.080, and the worst curve is 4.3 % off the mean. K is taken from
the taps' span of each file scaled to 1.8 V (0.478 V at every corner), which gives K = 36.63 counts.

With this table `python3 -m soncorepll.model soncorepll/corners/CORNER.json` gives the figures below for N = 12 to
20. The corner files come from the blocks bench on the schematic netlists.

| Corner | Crossover (MHz) | Phase margin (deg) | With the sampling delay (deg) | Trim codes |
| --- | --- | --- | --- | --- |
| tt | 1.958 to 2.096 | 61.40 to 61.46 | 53.86 to 54.41 | 10 to 12 |
| ss | 1.897 to 2.034 | 60.12 to 60.62 | 52.79 to 53.79 | 11 to 14 |
| ff | 1.982 to 2.166 | 60.47 to 60.98 | 53.19 to 53.33 | 8 to 10 |

The ring is still being redesigned, so `make table` must be run again on the final corner files.
