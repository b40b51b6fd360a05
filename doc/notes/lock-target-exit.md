# make lock failed on a locked loop

## Seen
Run from a fresh clone, `make lock` printed nothing for about 8 minutes after the netlists and ended with
`make: *** [Makefile:35: lock] Error 1`, although every lock row of the loop bench was met.

## Cause
The target ran `signoff sim signoff/soncorepll.toml loop --corner tt`. signoff sim exits non-zero while any row of
the bench that it runs gives no value or is unmet, and the reference spur row gives no value until the PFD and
pump are drawn and extracted. The target had no
rule for the tt model header or the Verilator-built logic, which the bench's cold start reads.

## Fix
`make lock` now depends on the netlists, `build/header/tt.spice` and `build/logic/libpll_ctrl.so`, and runs
`python3 benches/loop.py --corner tt --require-lock`. The bench logs each step as it runs. With `--require-lock` it
exits non-zero with `loop: FAILED: the loop is not locked (locked = 0)` when its judged figure locked is 0, and 0
otherwise. Without the option its exit is unchanged, and the sign-off reads its figures either way.

## Runs
`HOME=$(mktemp -d) make lock` in a copy of the tracked files without `build`, started at 03:06:59 UTC on 24
December (tt), exited 0 after 12.7 minutes. It printed the netlist, header and Verilator steps, then the bench's
`loop:` lines and figures as they came. bench_cpu_min was 21.83 and the bench's wall time 12.5 minutes, with the
corner runs of the blocks bench on six more cores for most of it. The judged figures were locked = 1, spe_ps =
33.38, tie_pp_ps = 1.9908, step_error_pct = 7.8283 and power_mw = 3.1038, equal to those of the fresh-clone CI
run started at 01:44 UTC on 24 December. The exit on locked = 0 was not run.
