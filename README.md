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
(`doc/datasheet.rst`) gives the registers, the calibration sequence and every row at each corner. Unless a row says
otherwise, the figures below are from the fresh-clone CI run started at 23:05 UTC on 23 December, in which
`signoff run` ran the blocks, hold and loop benches at tt, ss and ff side by side on 8 cores.

The blocks bench (`python3 benches/blocks.py --corner C`) simulates every band's tuning curve with the real bias
cell, loaded by the clock buffer and the divider's control cell and first 2/3 cell, the bias taps and the filter,
calibrates every N on the ring's curves, simulates the pump at each trim code that a calibration picks (static
currents, and the charge that it delivers near lock with pulses every cycle), and then runs the model and the
Verilator-built logic closed around it. The bandwidth uses the pump's delivered charge per unit of lead at the
chosen code. Near a tie of the counts the logic's own cold start can set another band or trim than the curves give
(three N at tt, five at ss, one at ff), so the bench simulates the pump at those codes too and puts those loops
into the same rows.

| Row of the specification | Limit | Source | tt (1.8 V, 27 C) | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) |
| --- | --- | --- | --- | --- | --- |
| Lowest frequency, slowest band | at most 600 MHz | transistors | 412.9 MHz | 311.8 MHz | 569.7 MHz |
| Highest frequency, fastest band | at least 1000 MHz | transistors | 1562.6 MHz | 1223.9 MHz | 2013.0 MHz |
| Least adjacent band overlap | at least 10 % | transistors | 27.5 % | 19.7 % | 33.6 % |
| Values of N not reached | none | transistors | none | none | none |
| Bandwidth after trim, N = 12 to 20 | 1.4 to 2.8 MHz | model, delivered pump charge | 1.91 to 1.99 MHz | 1.87 to 2.00 MHz | 2.00 to 2.09 MHz |
| Phase margin after trim | at least 50 deg | model | 61.5 | 60.3 to 60.7 | 60.5 to 60.8 |
| Cold start to the lock flag | at most 25 us | model and RTL | 18.26 us | 18.26 us | 18.26 us |
| Pump delivery near lock, least and most (own rows) | 95 to 105 % | transistors | 97.9, 99.4 % | 98.1, 101.6 % | 98.1, 99.1 % |
| Least boosted pair, net of an aligned pair, from the first after boost rises | at least 90 % (plan) | transistors | 97.0 % | 96.8 % | 97.0 % |
| Lock margin across temperature and supply (own row, hold bench) | at least 0 mV | model, transistor curves | 48.0 mV | 15.0 mV | 22.2 mV |
| Bandwidth after a move across temperature and supply (own row, hold bench) | 1.4 to 2.8 MHz | model, transistor curves and pump | 1.34 to 2.77 MHz, missed | 1.33 to 2.66 MHz, missed | 1.29 to 2.99 MHz, missed |
| Phase margin after a move (own row, hold bench) | at least 50 deg | model | 60.2 or more | 58.3 or more | 56.7 or more |
| Trim codes that the calibration picks | 12 to 24 | model and RTL | 15 to 19 | 17 to 21 | 12 to 16 |

The hold bench (`python3 benches/hold.py --corner C`) simulates the bands that a calibration asks for at -40 C and
1.89 V and at 125 C and 1.71 V, with the taps and the filter measured there, calibrates every N at one extreme by
the curves and by the logic's own cold start, and finds the lock voltage, the bandwidth and the phase margin at
the other, with the pump's static currents simulated there at the calibrated code and its near-lock fractions
simulated at every picked code at 125 C, and at -40 C at the least, middle and most code with the codes between
interpolated. The lock holds at
every corner. The bandwidth does not: a calibration made cold and moved hot crosses over under 1.4 MHz for the
upper values of N, and one made hot and moved cold crosses over above 2.8 MHz at ff, because Icp times the ring's
gain changes by 0.55 to 1.61 over the move. The row stands in `signoff/pending` with one recorded attempt
(`doc/notes/hold-bandwidth-after-move.md`).

The loop bench (`python3 benches/loop.py --corner C`) runs N = 20 in the band and at the trim that pll_ctrl's own
cold start sets, read by closing the Verilator-built logic around the model on the bench's own ring runs, and
makes the specification's two-run form. The settling run keeps the reference buffer, PFD, pump, filter and bias on
transistors, with the ring, clock buffer and divider fitted to the bench's ring runs, runs pll_ctrl's restart from
the vmid preset, boosts for 64 edges and settles for 130 reference cycles. The open run holds every cell on
transistors: tries of the ring alone find 1 GHz, and a confirm run of twelve cycles sets vctrl where
the held ring runs within 0.02 % of 1 GHz over its last ten, at 10 ps. The transistor run is made twice from that
state, with and without a 100 ps reference step at its third edge. The static phase error is the zero of the line
of the filter's charge per cycle against the phase error over both transistor runs, and the model agreement is
judged on their difference. `doc/loop_bringup.rst` gives the runs in full.

| Row of the specification | Limit | Run | tt (1.8 V, 27 C) | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) |
| --- | --- | --- | --- | --- | --- |
| Lock on transistors | locked | settling and stepped transistor runs | locked | locked | locked |
| Static phase error, locked loop | at most 120 ps | line of charge against phase error, transistor runs | 33.4 ps | 70.9 ps | 22.0 ps |
| Deterministic TIE, peak to peak | at most 25 ps | settling | 2.0 ps | 5.1 ps | 1.9 ps |
| Power with the output load | at most 14 mW at tt | unstepped transistor run | 3.10 mW | 2.61 mW | 3.55 mW |
| Model agreement on a 100 ps step | at most 20 % | difference of the transistor runs | 7.8 % | 10.1 % | 5.6 % |
| Reference spur | at most -32 dBc at ss, extracted PFD and pump | settling | -54.1 dBc (schematic) | -50.8 dBc (schematic) | -56.6 dBc (schematic) |

| Loop bench run | tt | ss | ff |
| --- | --- | --- | --- |
| Band and trim of the logic's cold start (the loop's), and of the curves | 5, 19 (6, 15) | 7, 19 (7, 19) | 3, 16 (3, 16) |
| Pump current up and down at that trim | 23.6, 23.6 uA | 18.8, 18.7 uA | 25.0, 24.9 uA |
| Charge line: slope over static Icp, cycles, rms residual | 106.8 %, 20, 0.013 fC | 107.1 %, 20, 0.022 fC | 105.8 %, 20, 0.012 fC |
| Static phase error of the settling run (`settling_spe_ps`) | 23.1 ps | 56.6 ps | 16.6 ps |
| Open run: tries of the ring alone, confirm runs, rate error, ring gain | 3, 1, -119 ppm, 820 MHz/V | 3, 1, +158 ppm, 878 MHz/V | 3, 1, -122 ppm, 903 MHz/V |
| Stepped run: divided edges, ring edges each period, worst edge | 10, 20, 62.3 ps | 10, 20, 72.0 ps | 10, 20, 79.5 ps |
| Plate move of the difference against the model's | 0.337 / 0.313 mV | 0.260 / 0.233 mV | 0.371 / 0.352 mV |
| Settling run against the model (`settling_step_error_pct`) | 3.7 % | 4.9 % | 4.0 % |

### CPU time

Each bench prints the CPU minutes of its ngspice runs (`bench_cpu_min`). A second fresh-clone CI run of the same
benches, started at 00:23 UTC on 24 December, gave every figure above to the last digit and took 38 minutes on 8
cores (the spec group 22.7, the faults 14.0) and 233 CPU minutes in all, of which the benches' ngspice runs took
161 in the spec group and 66 in the two circuit faults. The plan budgets 30 minutes and 180 CPU minutes, and none of
the benches is within its budget a corner yet. On a 2-core machine CI would take at least 117 minutes, at the edge
of its 120. These figures stand in `signoff/pending` (`doc/notes/bench-time.md`).

| Bench | Budget a corner | tt | ss | ff |
| --- | --- | --- | --- | --- |
| blocks, CPU and wall minutes | 8 | 10.3, 10.3 | 10.0, 10.3 | 18.8, 16.6 |
| hold | 6 | 18.0, 15.6 | 13.0, 12.3 | 19.2, 12.4 |
| loop | 18 | 23.1, 19.7 | 22.2, 18.1 | 26.3, 21.0 |
| two circuit faults, blocks bench rerun | 50 in all | 16.8 | 17.2 | 32.1 |

### Pump and logic

The pump parks each released source node on a line of its own, and a matched dummy on every leg, switched in
antiphase, returns the channel charge that the switched source draws through its gate line, so no line moves by
more than about 2.5 % of its overdrive during a pulse. Near lock each sign delivers 98 to 102 % of its static
current times its lead. The boosted pump is measured in a deck of its own: an aligned boosted pair leaves -8.7 to
-10.7 fC in the filter at the loop's codes, which the model adds once a cycle in boost as an offset, so the
settling run's phase error sits near 100 ps while boosted. The unit current is iref / 8, so the calibration lands
between codes 12 and 24. The code linearity at ff, 125 C and 1.71 V (2.30 % against 2 %) and the net charge of a
locked cycle at ff (up to 1.21 fC against 0.5 fC) stand in `signoff/pending`.

The logic bench (`python3 tb/logic_bench.py`, around the model at the committed tt, ss and ff corner files, and the
Icarus reset test) gives failures = 0, false_locks = 0 and reset_unknowns = 0 in the CI run. `signoff run` applies
the planted faults to copies of the tree. In the CI run the logic fault (`tests/faults/logic_bin_scale.patch`) and
the circuit fault `tests/faults/circuit_trim_bit4_weight.patch` (trim bit 4 drawn with the 8 units of bit 3, least
bandwidth 1.056 MHz at tt) were caught. The circuit fault `tests/faults/circuit_trim_bit3_weight.patch` (trim bit 3
at half its weight) was not, because few picked codes hold bit 3 (least bandwidth 1.467, 1.875 and 1.439 MHz), and
it stays in as a listed miss in `signoff/pending`.

The jitter estimate, the drawn PFD and pump with the reference spur and the mismatch bench, the C bring-up code and
the logic's flow are not built yet. They stand in `signoff/pending`, which CI prints at the end of every run,
together with the rows still missed and the block targets still missed. The block figures at five corners are in
`doc/blocks.rst`, the loop bench in `doc/loop_bringup.rst`, the design review in `doc/design_review.rst`, and each
design failure in a note in `doc/notes`.

![Lock transient at the typical corner](doc/img/lock_transient_tt.png)

![Ring tuning curves at the typical corner](doc/img/tuning_tt.png)

The plots are made by `make plots` (`doc/plots/*.py`) from a loop run and a ring sweep. The lock transient is the
settling run of the loop bench at tt in the CI run started at 19:27 UTC on 23 December (band 5, trim 19). Its phase
error sits near 100 ps while boosted, and settles to -23 ps after boost falls at about 1.35 us. The tuning curves
are from `benches/blocks/ring_sweep.py tt` run at 21:36 UTC with the plate bias in place.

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
| `make test` | Builds the logic with Verilator, then runs the Python unit tests of the measurements, the model, the logic harness and the benches |
| `make lock` | Netlists the leaf cells and runs the closed transistor loop at the typical corner through `signoff sim` |
| `make logic`, `make lint` | Builds pll_ctrl with Verilator for the Python harness, and lints it with `-Wall` |
| `make corners` | Runs the block simulations of `benches/blocks.py` at tt, ss and ff and writes `soncorepll/corners/*.json` |
| `make table` | Writes the trim table into `soncorepll/cal_table.py` and `rtl/pll_ctrl_table.svh` from the corner files |
| `python3 tb/logic_bench.py` | The logic bench: pll_ctrl closed around the model at each corner, and the Icarus reset test |
| `python3 -m soncorepll.model soncorepll/corners/tt.json` | Band, trim, crossover and phase margin for N = 12 to 20 |
| `python3 benches/hold.py --corner tt` | The lock hold, bandwidth and phase margin after a move across temperature and supply, with the bands that a calibration asks for simulated at both extremes (13.0 to 19.2 CPU minutes a corner in the CI run started at 00:23 UTC on 24 December) |
| `python3 benches/loop.py --corner tt` | The loop at N = 20 in the two-run form, at the logic's cold-start codes (22 to 26 CPU minutes and 18 to 21 of wall time a corner with nine benches side by side on 8 cores, CI run started at 00:23 UTC on 24 December) |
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
