# soncorepll

soncorepll is an integer-N charge-pump PLL in SKY130 (sky130A) at 1.8 V that clocks the cores of a many-core
accelerator. It multiplies a 50 MHz reference by N = 12 to 20 into one rail-to-rail clock of 600 MHz to 1 GHz.
A ratiometric calibration of the pump current holds the crossover near 2 MHz at every corner. The logic
`pll_ctrl` runs the band search, trim and lock detection. The analog cells are xschem schematics, not yet drawn.

```
 ref_in ─► ref_buffer ─┬─► pfd ─UP/DN─► charge_pump ─► loop_filter ─vctrl─► ring_vco ─► clock_buffer ─► clk_out
                       │    ▲  │ late    ▲ trim, boost   ▲ boost, presets   ▲ band         │ gated core branch
                       │    └──┼── fb ───┼───────────────┼──────────────────┼── divider ◄──┘ divider branch
                       │       ▼         │ iref          │ vlow vmid vhigh  │ ibias   │ n, sync
                       └─ ref_clk ─► pll_ctrl (registers, sequencer, band search, trim, lock) ◄─ div_clk
```

## Results

From the fresh-clone CI run started at 01:44 UTC on 24 December (commit b60ce92), on the transistor schematics
unless the row says otherwise. The datasheet
(`doc/datasheet.rst`, Electrical characteristics) gives every row in full, the project's own rows and the reason
for each row not met.

| Row of the specification | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| Range of the bands (MHz) | covers 600 to 1000 | 413 to 1563 | 312 to 1224 | 570 to 2013 |
| Least band overlap | at least 10 % | 27.5 % | 19.7 % | 33.6 % |
| Bandwidth, N = 12 to 20 (model) | 1.4 to 2.8 MHz | 1.91 to 1.99 | 1.87 to 2.00 | 2.00 to 2.09 |
| Least phase margin (model) | at least 50 deg | 61.5 | 60.3 | 60.5 |
| Cold start to lock flag (model, RTL) | at most 25 us | 18.26 | 18.26 | 18.26 |
| Transistor loop at 1 GHz | locked | locked | locked | locked |
| Static phase error | at most 120 ps | 33.4 | 70.9 | 22.0 |
| Deterministic TIE, peak to peak | at most 25 ps | 2.0 | 5.1 | 1.9 |
| Power at tt | at most 14 mW | 3.10 | | |
| Model against transistors, 100 ps step | at most 20 % | 7.8 | 10.1 | 5.6 |
| Reference spur at ss, extracted | at most -32 dBc | | not measured | |
| Jitter estimate (model) | at most 12 ps rms | not built | | |

## Getting started

You need xschem, ngspice, Verilator, Icarus Verilog, g++, `signoff`, sky130A under `$PDK_ROOT` (default
`/opt/pdk`) and the packages in `requirements.txt`.

```
make lock
```

`make lock` builds the netlists, the tt model header and the logic, and runs
`python3 benches/loop.py --corner tt --require-lock`, the loop at N = 20 in the two-run form. It logs each step on a `loop:` line and prints its figures as `name = value`, among
them `locked`, `spe_ps`, `tie_pp_ps`, `power_mw` and `step_error_pct`. It exits 0 when the loop is locked and
ends with `loop: FAILED: ...` otherwise. It takes about 22 CPU minutes and 13 minutes of wall time on four cores,
and keeps its runs in `build/loop/tt`.

```
make test
```

`make test` builds the logic if needed and runs the unit tests. It prints rows of dots and ends with
`N passed` in about a minute.

## Sign-off

The sign-off is the `signoff` command, a tool that the project needs and does not contain (`signoff help`).
`signoff run signoff/soncorepll.toml` runs every bench at tt, ss and ff against the specification's limits, as
`signoff/pfd.toml` and `signoff/charge_pump.toml` do for the blocks to be drawn. Only a last line of
`SIGNOFF PASS` is signed off. Today the verdict is `SIGNOFF OPEN`, with the pending rows in `signoff/pending`.

`signoff sim signoff/soncorepll.toml loop --corner tt` is the sign-off of one bench. It exits non-zero while the
spur row has no value, an item on the pending list until the PFD and pump are drawn, so `make lock` runs the bench
script instead.

## Other commands

| Command | What it does |
| --- | --- |
| `bash .ci/run` | Packages, netlists, `make test` and the sign-off of every configuration |
| `python3 benches/loop.py --corner C` | The loop bench at tt, ss or ff |
| `python3 benches/blocks.py --corner C` | Block figures, ring curves, pump and model rows |
| `python3 benches/hold.py --corner C` | Lock and bandwidth after a temperature and supply move |
| `python3 tb/logic_bench.py` | pll_ctrl around the model, and the Icarus reset test |
| `make corners`, then `make table` | Corner files and trim table after a leaf cell changes |
| `python3 -m soncorepll.provenance` | Checks each corner file against the netlists, bench code, corner and kit models that made it |
| `make plots` | Tuning curves and lock transient in `doc/img`, from the blocks and loop benches at tt |

Every bench prints its CPU minutes (`bench_cpu_min`), and the note "Bench time" (`doc/notes/bench-time.md`)
records them against their budgets.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `xschem` | Leaf cells |
| `spice` | Divider chain and the analog top, `soncorepll_core` |
| `rtl`, `tb` | `pll_ctrl`, its trim table and its benches |
| `benches` | Bench scripts, block testbenches, stand-ins |
| `soncorepll` | Model, calibration, logic harness, measurements, corner files |
| `signoff` | Configurations, limits, pending list |
| `doc` | Datasheet, loop bring-up, design review, notes, plots |
| `tests` | Unit tests, inputs, planted faults |
