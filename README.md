# soncorepll

soncorepll is an integer-N charge-pump PLL in SKY130 (sky130A) at 1.8 V that clocks the cores of a many-core
accelerator. It multiplies a 50 MHz reference by N = 12 to 20 and drives one rail-to-rail clock of 600 MHz to
1 GHz into the core clock spine. The bandwidth is set by a ratiometric calibration: the pump's unit current is a
supply tap forced across a res_high_po matched to R1, and the ring gain is measured by two counts at ladder taps
of the same supply, so the crossover holds at 2 MHz over resistor, capacitor, mobility and supply corners.
Acquisition runs boosted (four times the pump current with R1 halved by a switched R1b).

```
 ref_in ─► ref_buffer ─┬─► pfd ─UP/DN─► charge_pump ─► loop_filter ─vctrl─► ring_vco ─► clock_buffer ─► clk_out
                       │    ▲  │ late    ▲ trim, boost   ▲ boost, presets   ▲ band         │ gated core branch
                       │    └──┼── fb ───┼───────────────┼──────────────────┼── divider ◄──┘ divider branch
                       │       ▼         │ iref          │ vlow vmid vhigh  │ ibias   │ n, sync
                       └─ ref_clk ─► control logic (registers, sequencer, band search, trim, lock) ◄─ div_clk
```

## Results

Every figure names the run that made it. All come from the xschem netlists of the leaf cells (schematic), with
junction areas and estimated wire loads. No layout is drawn or extracted yet.

The loop figures come from `python3 benches/loop.py --corner CORNER` at commit 67e8a60, the loop bench that
`signoff run` calls, with every leaf cell on transistors at N = 20. The sign-off run of `.ci/run` on a fresh clone
of commit 7e681f7, with the same bench and netlists, gave the same figures to the last printed digit and ended
`SIGNOFF OPEN`. Each run picks its band and trim from its own ring and pump runs as the calibration would,
presets vctrl at vmid, closes the loop in boost with a 2.0 ns phase error and runs 2.5 us. The figures are taken
over the last 20 reference cycles.

| Row of the specification | Limit | tt (1.8 V, 27 C) | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) |
| --- | --- | --- | --- | --- |
| Lock on transistors | locked | locked | locked | locked |
| Static phase error, locked loop | at most 120 ps | 10.7 ps | 19.0 ps | 14.2 ps |
| Deterministic TIE, peak to peak | at most 25 ps | 3.3 ps | 4.3 ps | 1.7 ps |
| Power with the output load | at most 14 mW at tt | 3.26 mW | 2.68 mW | 3.74 mW |
| Reference spur | at most -32 dBc at ss, extracted PFD and pump | -59.1 dBc | -53.4 dBc | -60.7 dBc |

The spur figures are from the schematics and are not sign-off figures: the spur row is judged only with the PFD
and pump extracted from their layout, which is not drawn yet. The range, overlap, bandwidth, phase margin,
jitter, cold start and model agreement rows, the logic, the bring-up code and the flow are not built yet and stand
in `signoff/pending`, which CI prints at the end of every run, together with the block targets still missed.

| Loop bench run | tt | ss | ff |
| --- | --- | --- | --- |
| Band and trim chosen | 5, 14 | 7, 18 | 3, 10 |
| Ring gain between the vlow and vhigh taps | 703 MHz/V | 566 MHz/V | 873 MHz/V |
| Pump current up and down at trim 16 | 31.7, 31.8 uA | 25.3, 25.3 uA | 39.7, 39.8 uA |
| Worst edge error and drift, last 20 cycles | 11.9 ps, 1.6 ps | 20.2 ps, 3.2 ps | 15.2 ps, 1.7 ps |
| CPU time of the lock run | 22.3 min | 18.8 min | 25.5 min |
| CPU time of the whole loop bench | 25.3 min | 21.6 min | 28.7 min |
| CPU time of the lock run in the CI sign-off run | 24.8 min | 23.4 min | 29.7 min |
| CPU time of the whole loop bench in the CI sign-off run | 28.4 min | 26.9 min | 33.6 min |

The three corners run side by side, one ngspice process each, on an 8-core machine. The wall time of `.ci/run`
on a fresh clone of commit 7e681f7 with an empty HOME was 33 min, almost all of it the loop bench. The lock run
at ff is over the 25-minute budget of one core. If it passes the bench's 45-minute limit, the two-run form takes
its place: a settling run with the ring and divider stand-ins of `benches/behavioural` fitted to their block
benches at that corner, then ten reference cycles on transistors alone, started in lock.

The block figures at five corners are in `doc/blocks.rst`, the bring-up of the loop from behavioural stand-ins
in `doc/loop_bringup.rst`, and the design review in `doc/design_review.rst`.

![Lock transient at the typical corner](doc/img/lock_transient_tt.png)

![Ring tuning curves at the typical corner](doc/img/tuning_tt.png)

The plots are made by `make plots` (`doc/plots/*.py`) from a loop run and a ring sweep.

## Sign-off

The project's sign-off is the `signoff` command installed on the machine, a tool that this project needs and does
not contain. `signoff run signoff/soncorepll.toml` runs every bench at the typical, slow and fast corners and
judges each figure against the specification's limits. Only a last line of `SIGNOFF PASS` is signed off. While
items on the pending list fail, the last line is `SIGNOFF OPEN`.

## Running it

You need the machine's EDA tools (xschem, ngspice, signoff) and the sky130A kit under `$PDK_ROOT`.

| Command | What it does |
| --- | --- |
| `make lock` | Netlists the leaf cells and runs the closed transistor loop at the typical corner through `signoff sim` |
| `bash .ci/run` | Installs the packages, builds the netlists, runs the unit tests (`make test`) and the whole sign-off |
| `make test` | The Python unit tests of the measurements |
| `python3 benches/loop.py --corner tt --behavioural ring_vco,...` | The loop with named cells replaced by the stand-ins in `benches/behavioural` |

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `xschem` | Leaf cells as xschem schematics |
| `spice` | The divider chain and the analog top, `soncorepll_core` |
| `benches` | The loop bench, block testbenches (`benches/blocks`) and behavioural stand-ins |
| `soncorepll` | Python package with the spur, time-interval-error and phase-error measurements |
| `signoff` | Sign-off configuration, the copied limits and the pending list |
| `doc` | Datasheet, design review, design notes and plots |
| `tests` | Unit tests and their inputs |
