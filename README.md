# soncorepll

soncorepll is an integer-N charge-pump PLL in SKY130 (sky130A) at 1.8 V that clocks the cores of a many-core
accelerator. It multiplies a 50 MHz reference by N = 12 to 20 and drives one rail-to-rail clock of 600 MHz to
1 GHz into the core clock spine. The bandwidth is set by a ratiometric calibration: the pump's unit current is a
supply tap forced across a res_high_po matched to R1, and the ring gain is measured by two counts at ladder taps
of the same supply, so the crossover holds at 2 MHz over resistor, capacitor, mobility and supply corners.
Acquisition runs boosted (four times the pump current with R1 halved by a switched R1b). The control logic
`pll_ctrl` runs the band search, the trim and the lock detection, and holds the registers.

```
 ref_in ─► ref_buffer ─┬─► pfd ─UP/DN─► charge_pump ─► loop_filter ─vctrl─► ring_vco ─► clock_buffer ─► clk_out
                       │    ▲  │ late    ▲ trim, boost   ▲ boost, presets   ▲ band         │ gated core branch
                       │    └──┼── fb ───┼───────────────┼──────────────────┼── divider ◄──┘ divider branch
                       │       ▼         │ iref          │ vlow vmid vhigh  │ ibias   │ n, sync
                       └─ ref_clk ─► pll_ctrl (registers, sequencer, band search, trim, lock) ◄─ div_clk
```

## Results

Every figure names the run that made it. Transistor figures come from the xschem netlists of the leaf cells
(schematic), with junction areas and estimated wire loads. No layout is drawn or extracted yet. The datasheet
(`doc/datasheet.rst`) gives the registers, the calibration sequence and every row at each corner.

The blocks bench (`python3 benches/blocks.py --corner C`, run at 04:30 UTC on commit eea64b5, the bench that
`signoff run` calls) simulates every band's tuning curve with the real bias cell and the divider as the ring's
load, the bias taps, the pump and the filter, then runs the calibration, the model and the Verilator-built logic
closed around the model.

| Row of the specification | Limit | Source | tt (1.8 V, 27 C) | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) |
| --- | --- | --- | --- | --- | --- |
| Lowest frequency, slowest band | at most 600 MHz | transistors | 413.0 MHz | 311.8 MHz | 569.9 MHz |
| Highest frequency, fastest band | at least 1000 MHz | transistors | 1589.1 MHz | 1250.6 MHz | 2039.4 MHz |
| Least adjacent band overlap | at least 10 % | transistors | 26.5 % | 18.6 % | 32.8 % |
| Values of N not reached | none | transistors | none | none | none |
| Bandwidth after trim, N = 12 to 20 | 1.4 to 2.8 MHz | model | 1.96 to 2.09 MHz | 1.90 to 2.03 MHz | 1.98 to 2.17 MHz |
| Phase margin after trim | at least 50 deg | model | 61.4 to 61.5 | 60.1 to 60.6 | 60.5 to 61.0 |
| Cold start to the lock flag | at most 25 us | model and RTL | 18.26 us | 18.26 us | 18.26 us |
| Lock margin across temperature and supply | at least 0 mV | model, transistor curves | 14.8 mV | 0.3 mV | 34.5 mV |
| CPU time of the blocks bench | | | 10.6 min | 7.7 min | 11.9 min |

The last row but one is the project's own: the loop is calibrated at -40 C and 1.89 V and moved to 125 C and
1.71 V, and the reverse. At ss it holds with only 0.3 mV to spare.

The loop figures come from `python3 benches/loop.py --corner C`, the loop bench that `signoff run` calls, at
N = 20. The three corners were started side by side at 15:24 UTC on the tree of this commit. Each run picks its band and trim with
`soncorepll.model.calibrate` from its own ring runs (after the bias has settled, with the clock buffer and divider
as load), and then closes the loop in the specification's two-run form. The settling run keeps the reference
buffer, PFD, pump, filter and bias on transistors, with the ring, clock buffer and divider fitted to the bench's
ring runs. It runs pll_ctrl's restart from the vmid preset with the restart's own phase error, boosts for 64
edges, and settles for 130 reference cycles, the last 20 at 200 time steps a VCO period. The transistor run holds
every cell on transistors for ten reference cycles, started at the fitted lock voltage with the first divided
edge about 40 ps late. `doc/loop_bringup.rst` gives both runs in full.

| Row of the specification | Limit | Run | tt (1.8 V, 27 C) | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) |
| --- | --- | --- | --- | --- | --- |
| Lock on transistors | locked | settling and transistor runs | locked | locked | locked |
| Static phase error, locked loop | at most 120 ps | settling | 14.3 ps | 99.7 ps | 1.2 ps |
| Deterministic TIE, peak to peak | at most 25 ps | settling | 4.3 ps | 11.2 ps | 5.8 ps |
| Power with the output load | at most 14 mW at tt | transistor | 2.88 mW | 2.43 mW | 3.30 mW |
| Model agreement on the acquisition | at most 20 % | settling | 8.1 % | 18.6 % | 5.3 % |
| Reference spur | at most -32 dBc at ss, extracted PFD and pump | settling | -59.5 dBc (schematic) | -59.6 dBc (schematic) | -63.6 dBc (schematic) |

| Loop bench run | tt | ss | ff |
| --- | --- | --- | --- |
| Band and trim chosen | 5, 12 | 7, 11 | 3, 10 |
| Pump current up and down at that trim | 23.9, 24.0 uA | 17.3, 17.4 uA | 25.1, 25.2 uA |
| Held ring at the fitted lock voltage, offset from the fit | 1001.1 MHz, 0.11 % | 1003.2 MHz, 0.32 % | 1000.5 MHz, 0.05 % |
| Phase error at the close (the restart's own) | 1663 ps | 1819 ps | 1558 ps |
| Worst edge error and drift, 20 judged cycles | 16.8 ps, 3.2 ps | 105.3 ps, 8.6 ps | 2.7 ps, 5.0 ps |
| Transistor run: divided edges, ring edges each, plate move | 10, 20, -0.64 mV | 10, 20, -0.91 mV | 10, 20, -0.37 mV |
| Model against the transistor run (`transistor_step_error_pct`) | 16.9 % | 14.5 % | 15.3 % |
| CPU time of the open, settling and transistor runs | 0.7, 5.5, 3.9 min | 0.6, 6.1, 3.8 min | 0.9, 5.7, 4.0 min |
| CPU time of the whole loop bench | 11.6 min | 11.9 min | 12.2 min |
| Wall time of the whole loop bench | 7.7 min | 8.0 min | 8.1 min |

The settling and transistor runs go on two threads, so the bench's wall time is below its CPU time.

`.ci/run` on a fresh clone of commit 91f352a with an empty HOME (8 cores, started at 16:51 UTC) took 17 minutes of
wall time: 220 unit tests passed, every configuration ended `SIGNOFF OPEN` with only pending items failing, both
planted faults were caught, and its loop figures equal the table above to the last digit shown. In that run the
loop bench took 14.2 CPU minutes at each corner and 10.5 (tt), 10.8 (ss) and 10.8 (ff) minutes of wall time, and
the blocks bench 10.9, 7.7 and 12.3 CPU minutes, with the corners and both benches side by side. Scaled by 1.6 for a
slower machine of this kind, the loop bench's wall time in CI would be about 17 minutes, under its 45-minute limit
but above a third of it.

The static phase error at ss is 99.7 ps against 120 ps. Its cause is charge that the pump's dump switches return
onto its bias lines, which the note on the pump's static phase error at ss describes. The transistor ring
also speeds up by 0.2 to 1.3 MHz over the ten transistor cycles, which the model does not follow. Both stand in
`signoff/pending`. The spur figures are from the schematics and are not sign-off figures, because the spur row is
judged only with the PFD and pump extracted from their layout.

The logic bench (`python3 tb/logic_bench.py`, 324 cases around the model at the tt, ss and ff corner files, and
the Icarus reset test) gives failures = 0, false_locks = 0 and reset_unknowns = 0 in about 0.4 CPU minutes. The
planted logic fault (`tests/faults/logic_bin_scale.patch`) gives 39 failures, and the planted circuit fault
(`tests/faults/circuit_trim_bit3_weight.patch`, a trim DAC bit of half its weight) brings the least bandwidth over N
to 1.31 MHz at tt, 1.38 MHz at ss and 1.16 MHz at ff, under the 1.4 MHz limit. Both were run on copies of the tree.

The jitter estimate, the drawn PFD and pump with the reference spur and the mismatch bench, the C bring-up code and
the logic's flow are not built yet. They stand in `signoff/pending`, which CI prints at the end of every run,
together with the rows still missed and the block targets still missed. The block figures at five corners are in
`doc/blocks.rst`, the loop bench in `doc/loop_bringup.rst`, the design review in `doc/design_review.rst`, and each
design failure in a note in `doc/notes`.

![Lock transient at the typical corner](doc/img/lock_transient_tt.png)

![Ring tuning curves at the typical corner](doc/img/tuning_tt.png)

The plots are made by `make plots` (`doc/plots/*.py`) from a loop run and a ring sweep. The lock transient is the
settling run of `python3 benches/loop.py --corner tt` started at 15:24 UTC (the table above). Its phase error sits
near 60 ps while boosted, and settles to -14 ps after boost falls at 1.33 us.

## Sign-off

The project's sign-off is the `signoff` command installed on the machine, a tool that this project needs and does
not contain. `signoff run signoff/soncorepll.toml` runs every bench at the typical, slow and fast corners and
judges each figure against the specification's limits, and `signoff/pfd.toml` and `signoff/charge_pump.toml` do
the same for the two blocks that are to be drawn. Only a last line of `SIGNOFF PASS` is signed off. While items
on the pending list fail, the last line is `SIGNOFF OPEN`.

## Running it

You need the machine's EDA tools (xschem, ngspice, Verilator, Icarus Verilog, g++, signoff) and the sky130A kit
under `$PDK_ROOT`.

| Command | What it does |
| --- | --- |
| `bash .ci/run` | Installs the packages, builds the netlists, runs the unit tests (`make test`) and the sign-off of every configuration |
| `make test` | The Python unit tests of the measurements, the model, the logic harness and the benches |
| `make lock` | Netlists the leaf cells and runs the closed transistor loop at the typical corner through `signoff sim` |
| `make logic`, `make lint` | Builds pll_ctrl with Verilator for the Python harness, and lints it with `-Wall` |
| `make corners` | Runs the block simulations of `benches/blocks.py` at tt, ss and ff and writes `soncorepll/corners/*.json` |
| `make table` | Writes the trim table into `soncorepll/cal_table.py` and `rtl/pll_ctrl_table.svh` from the corner files |
| `python3 tb/logic_bench.py` | The logic bench: pll_ctrl closed around the model at each corner, and the Icarus reset test |
| `python3 -m soncorepll.model soncorepll/corners/tt.json` | Band, trim, crossover and phase margin for N = 12 to 20 |
| `python3 benches/loop.py --corner tt` | The loop at N = 20 in the two-run form (about 11 CPU minutes, 7 of wall time) |
| `make plots` | The plots in `doc/img` from a loop run and a ring sweep |

After a change to a leaf cell, run `make corners` and then `make table`, because the logic bench and the trim
table read the committed corner files.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `xschem` | Leaf cells as xschem schematics |
| `spice` | The divider chain and the analog top, `soncorepll_core` |
| `rtl` | The control logic `pll_ctrl` in SystemVerilog, and its generated trim table |
| `tb` | The logic bench, its Verilator harness and the Icarus reset test |
| `benches` | The blocks and loop benches, the block testbenches (`benches/blocks`), the PFD and pump offset decks and behavioural stand-ins |
| `soncorepll` | Python package: the phase-domain model, the calibration rule, the logic harness and the measurements |
| `signoff` | Sign-off configurations, the copied limits and the pending list |
| `doc` | Datasheet, block figures, design review, design notes and plots |
| `tests` | Unit tests, their inputs (`tests/cases`) and the planted faults (`tests/faults`) |
