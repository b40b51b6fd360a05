# make plots had no rules for its inputs

## Seen
On a fresh clone `make plots` stopped at once, because neither of its inputs existed and no rule made them. The
tuning plot read `build/ring_vco/tuning_tt.csv`, a sweep of `benches/blocks/ring_sweep.py` with an ideal 20 uA
bias in place of the bias cell, so its curves were not those that the model and the logic use.

## Fix
The two plots in `doc/img` are file targets with their inputs as prerequisites. The tuning curves are drawn from
the bands of a corner file (`build/blocks/tt/corner.json`, written by `python3 benches/blocks.py --corner tt`),
whose ring runs hold the real bias cell and the divider's load, and the plot's title names the file and the
command that wrote it. The shaded vctrl window is vlow to vhigh from the same file. The lock transient is drawn
from `build/loop/tt/settling.txt`, which the loop bench at tt writes, so a `make lock` before `make plots` serves
it. The committed corner file is not a prerequisite, because a fresh clone's timestamps would make make rerun the
blocks bench to rewrite it.

## Runs
`doc/img/lock_transient_tt.png` is drawn from the settling run of the `make lock` run started at 03:06:59 UTC on
24 December (tt), and the rule `make doc/img/lock_transient_tt.png` was run on that tree's `build`.
`doc/img/tuning_tt.png` is drawn from `soncorepll/corners/tt.json` as written by the run started at 03:27 UTC on
24 December, `python3 benches/blocks.py --corner tt --write soncorepll/corners/tt.json`, whose bands come from the same ring
runs as the bench's own `build/blocks/tt/corner.json`. The rule that runs the blocks bench was not run here.
