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

Every figure below names the run that made it. "Schematic" means the xschem netlists of the leaf cells with
junction areas and estimated wire loads. No layout is extracted yet.

RESULTS_TABLE

Figures not met yet, and every part of the specification not built yet, are listed in `signoff/pending`, which
CI prints at the end of every run.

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
