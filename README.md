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

All figures in this table come from `signoff sim signoff/soncorepll.toml loop --corner tt` (the loop bench at
the typical corner, 1.8 V, 27 C, every leaf cell on transistors from its schematic, N = 20). The figures over the
slow and fast corners come from the sign-off run of `.ci/run` and are listed in CORNER_NOTE.

| Row of the specification | Limit | Figure | Run |
| --- | --- | --- | --- |
| Lock on transistors at typical (locked) | 1 | 1 | loop bench, tt, schematic |
| Static phase error, locked loop | at most 120 ps | 4.9 ps | loop bench, tt, schematic |
| Deterministic TIE, peak to peak over the last 20 reference cycles | at most 25 ps | 3.1 ps | loop bench, tt, schematic |
| Power of the locked loop with its output load | at most 14 mW | 3.27 mW | loop bench, tt, schematic |
| Reference spur | at most -32 dBc at ss, extracted PFD and pump | -60.5 dBc on schematics at tt (not a sign-off figure) | loop bench, tt, schematic |
| Range, overlap, bandwidth, phase margin, jitter, cold start, model agreement, logic, flow | see `signoff/pending` | not built yet | none |

The run started from band 5 and trim 14, chosen from the bench's own ring and pump runs as the calibration would
(ring gain 710 MHz/V between the vlow and vhigh taps, pump 31.7 uA up and 31.8 uA down at trim 16), with vctrl
preset at vmid (933 MHz) and a 2.0 ns initial phase error. It locked within about 1.8 us of closing the loop
(`doc/img/lock_transient_tt.png`). Over the last 20 reference cycles every divided edge lay within 5.2 ps of its
reference edge and the phase error moved by 1.5 ps.

| Time | Figure | Run |
| --- | --- | --- |
| CPU time of the lock run | 23.5 min | loop bench, tt |
| CPU time of the whole loop bench | 29.0 min | loop bench, tt |
| Wall time of CI | CI_TIME | `.ci/run` on an 8-core machine |

![Lock transient at the typical corner](doc/img/lock_transient_tt.png)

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
