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

The blocks bench (`python3 benches/blocks.py --corner C`, the bench that `signoff run` calls, three corners started
side by side at 09:11 UTC on 23 December, beside the three hold and three loop benches, on the tree of this commit) simulates every
band's tuning curve with the real bias cell and the divider as the ring's load, the bias taps and the filter,
calibrates every N on the ring's curves, simulates the pump at each trim code that a calibration picks (static
currents, and the charge that it delivers near lock with pulses every cycle), and then runs the model and the
Verilator-built logic closed around it. The bandwidth uses the pump's delivered charge per unit of lead at the chosen
code. The logic counts edges in a window whose phase the ring sets, so near a tie its own cold start can set another
band or trim than the curves give (three N at tt, five at ss, one at ff); the bench simulates the pump at those codes
too and puts those loops into the same rows.

| Row of the specification | Limit | Source | tt (1.8 V, 27 C) | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) |
| --- | --- | --- | --- | --- | --- |
| Lowest frequency, slowest band | at most 600 MHz | transistors | 412.9 MHz | 311.8 MHz | 569.7 MHz |
| Highest frequency, fastest band | at least 1000 MHz | transistors | 1562.6 MHz | 1223.9 MHz | 2013.0 MHz |
| Least adjacent band overlap | at least 10 % | transistors | 27.5 % | 19.7 % | 33.6 % |
| Values of N not reached | none | transistors | none | none | none |
| Bandwidth after trim, N = 12 to 20 | 1.4 to 2.8 MHz | model, delivered pump charge | 1.91 to 1.99 MHz | 1.87 to 2.00 MHz | 2.00 to 2.09 MHz |
| Phase margin after trim | at least 50 deg | model | 61.5 | 60.3 to 60.7 | 60.5 to 60.8 |
| Cold start to the lock flag | at most 25 us | model and RTL | 18.26 us | 18.26 us | 18.26 us |
| Pump delivery near lock, least and most (own rows) | 95 to 105 % | transistors | 97.9, 99.3 % | 98.1, 101.5 % | 98.1, 99.1 % |
| Lock margin across temperature and supply (own row, hold bench) | at least 0 mV | model, transistor curves | 47.9 mV | 15.0 mV | 22.1 mV |
| Trim codes that the calibration picks | 12 to 24 | model and RTL | 15 to 19 | 17 to 21 | 12 to 16 |
| CPU and wall time of the blocks bench | | | 14.9, 18.7 min | 14.1, 18.2 min | 20.8, 23.2 min |
| CPU and wall time of the hold bench | | | 18.1, 20.3 min | 15.5, 18.2 min | 21.5, 22.9 min |

The lock margin comes from the hold bench (`python3 benches/hold.py --corner C`, started with the blocks benches).
It simulates every band at -40 C and 1.89 V and at 125 C and 1.71 V, with the taps, the filter and the divider's
restart lag measured there, calibrates every N at one extreme, by the curves and by the logic's cold start, and
finds the lock voltage at the other. The margin holds at every corner. The least margin is at N = 20, calibrated at
-40 C and 1.89 V and moved to 125 C and 1.71 V, at every corner. It was -12.7 mV at ss with vmid at 14 of the ladder's 30 units,
where a calibration at -40 C and 1.89 V kept N = 17 high in band 5; vmid now taps 13.5 units, near the middle of
the range of taps over which the model holds every N at all three corners (`doc/notes/hold-ss-upper-band.md`).

The loop figures come from `python3 benches/loop.py --corner C`, the loop bench that `signoff run` calls, at N = 20,
three corners started side by side at 09:11 UTC on 23 December, beside the three blocks and three hold benches, on the tree of this
commit. Each run picks its band and
trim with `soncorepll.model.calibrate` from its own ring runs, then makes the specification's two-run form. The
settling run keeps the reference buffer, PFD, pump, filter and bias on transistors, with the ring, clock buffer and
divider fitted to the bench's ring runs. It runs pll_ctrl's restart from the vmid preset with the restart's own
phase error, boosts for 64 edges, and settles for 130 reference cycles, the last 20 at 200 time steps a VCO period.
The open run holds every cell on transistors and sets vctrl where the held ring runs within 0.02 % of 1 GHz over
ten reference cycles at 5 ps steps. The transistor run is then made twice from that state, with and without a
100 ps reference step at its third edge, and the model agreement is judged on their difference.
`doc/loop_bringup.rst` gives the runs in full.

| Row of the specification | Limit | Run | tt (1.8 V, 27 C) | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) |
| --- | --- | --- | --- | --- | --- |
| Lock on transistors | locked | settling and stepped transistor runs | locked | locked | locked |
| Static phase error, locked loop | at most 120 ps | settling | 31.3 ps | 55.8 ps | 15.9 ps |
| Deterministic TIE, peak to peak | at most 25 ps | settling | 5.7 ps | 6.5 ps | 4.7 ps |
| Power with the output load | at most 14 mW at tt | unstepped transistor run | 2.93 mW | 2.61 mW | 3.55 mW |
| Model agreement on a 100 ps step | at most 20 % | difference of the transistor runs | 7.9 % | 10.8 % | 5.3 % |
| Reference spur | at most -32 dBc at ss, extracted PFD and pump | settling | -56.8 dBc (schematic) | -50.8 dBc (schematic) | -56.4 dBc (schematic) |

| Loop bench run | tt | ss | ff |
| --- | --- | --- | --- |
| Band and trim chosen | 6, 15 | 7, 19 | 3, 16 |
| Pump current up and down at that trim | 18.7, 18.6 uA | 18.8, 18.7 uA | 25.0, 24.9 uA |
| Delivered near lock, up and down | 0.991, 0.979 | 1.014, 0.981 | 0.991, 0.981 |
| Open run: tries, rate error, ring gain | 2, +59 ppm, 996 MHz/V | 2, -171 ppm, 872 MHz/V | 2, -150 ppm, 906 MHz/V |
| Stepped run: divided edges, ring edges each period, worst edge | 10, 20, 75.2 ps | 10, 20, 75.3 ps | 10, 20, 91.8 ps |
| Plate move of the difference against the model's | 0.276 / 0.255 mV | 0.262 / 0.236 mV | 0.370 / 0.351 mV |
| Settling run against the model (`settling_step_error_pct`) | 4.1 % | 9.3 % | 5.2 % |
| CPU and wall time of the loop bench | 38.2, 28.6 min | 37.2, 27.8 min | 39.7, 29.9 min |

The loop bench's wall time is within its 45-minute limit but above a third of it. Every open try and transistor run
is ten reference cycles at 5 ps with every cell on transistors. The first pair of open tries now brackets 1 GHz at
every corner, which saved a third try and about 10 CPU minutes a corner, but nine benches shared the 8 cores in
these runs. The benches' times stand in `signoff/pending` (`doc/notes/bench-time.md`).

The pump parks each released source node on a line of its own, and a matched dummy on every leg, switched in
antiphase, returns the channel charge that the switched source draws through its gate line, so no line moves by
more than about 2.5 % of its overdrive during a pulse. Near lock each sign now delivers 98 to 103 % of its static
current times its lead, against 0.60 to 0.81 before. The unit current is iref / 8, so the calibration lands between
codes 12 and 24. The DN copy drains through a cascode whose gate follows pbias, and each park line has a standing
feed, so the code linearity and the UP and DN match are met at tt, ss and ff. The code linearity at ff, 125 C and
1.71 V (2.30 % against 2 %) and the net charge of a locked cycle at ff (up to 1.21 fC against 0.5 fC) stand
in `signoff/pending`. The ring's off band plates are held at mid-supply through about 1.5 Mohm, and after a band
change from 0 to 7 at ss the ring settles to within 0.051 % in 1 us (`ring_sweep.py ss --band-change 0 7`).

The logic bench (`python3 tb/logic_bench.py`, around the model at the committed tt, ss and ff corner files, and the
Icarus reset test, run at 03:12 UTC on 23 December) gives failures = 0, false_locks = 0 and reset_unknowns = 0. `signoff run` applies
the planted faults to copies of the tree. In the fresh-clone CI run started at 22:50 UTC on 22 December the logic
fault (`tests/faults/logic_bin_scale.patch`) was caught. The circuit fault `tests/faults/circuit_trim_bit3_weight.patch`
(trim bit 3 at half its weight) was not, and it stays in as a listed miss in `signoff/pending`: the calibration picks
codes that hold bit 3 only at 15 (tt) and 12 to 15 (ff), and at ff the fault leaves N = 12 at 1.447 MHz, above the
1.4 MHz limit (blocks bench on a patched copy, started 01:57 UTC on 23 December). The circuit fault
`tests/faults/circuit_trim_bit4_weight.patch` (trim bit 4 drawn with the 8 units of bit 3) takes the bandwidth row
out: on a patched copy the blocks bench at tt gives 1.063 MHz at N = 13 (started 01:18 UTC on 23 December).

The jitter estimate, the drawn PFD and pump with the reference spur and the mismatch bench, the C bring-up code and
the logic's flow are not built yet. They stand in `signoff/pending`, which CI prints at the end of every run,
together with the rows still missed and the block targets still missed. The block figures at five corners are in
`doc/blocks.rst`, the loop bench in `doc/loop_bringup.rst`, the design review in `doc/design_review.rst`, and each
design failure in a note in `doc/notes`.

![Lock transient at the typical corner](doc/img/lock_transient_tt.png)

![Ring tuning curves at the typical corner](doc/img/tuning_tt.png)

The plots are made by `make plots` (`doc/plots/*.py`) from a loop run and a ring sweep. The lock transient is the
settling run of `python3 benches/loop.py --corner tt` started at 03:13 UTC on 23 December (the table above). Its
phase error sits near 90 ps while boosted, and settles to -36 ps after boost falls at about 1.35 us. The tuning curves are from
`benches/blocks/ring_sweep.py tt` run at 21:36 UTC with the plate bias in place.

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
| `python3 benches/hold.py --corner tt` | The lock hold across temperature and supply, every band simulated at both extremes (14.3 CPU minutes and 7.3 of wall time beside one loop bench, run of 07:46 UTC on 23 December) |
| `python3 benches/loop.py --corner tt` | The loop at N = 20 in the two-run form (about 37 to 40 CPU minutes, and 28 to 30 of wall time with nine benches side by side on 8 cores, runs of 09:11 UTC on 23 December) |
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
