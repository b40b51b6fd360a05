# Corner files tied to the circuit that made them

## Seen
The corner files `soncorepll/corners/{tt,ss,ff}.json` held the block figures and the command that wrote them,
but nothing of the netlists, the header, the bench code, the corner or the kit models behind them. After a change
to a leaf cell the logic bench and the trim table could keep reading the old curves without a failure. A plain digest
of the netlists would not serve either, because xschem writes the sheet's absolute path into the first comment
line of every netlist (`** sch_path: /work/main/xschem/bias.sch`), so a clone in another folder never matches.

## Fix
`soncorepll/provenance.py` takes a SHA-256 digest of every input of a corner file, keyed by kind and by a path
relative to the repository or to `$PDK_ROOT`:

| Key | Inputs | Digest of |
| --- | --- | --- |
| `netlist:` | each leaf cell of the Makefile's CELLS in `build/xschem`, `spice/divider.spice`, `spice/soncorepll_core.spice` | the text without comment lines (first non-blank character `*`) and trailing blanks |
| `generator:` | `benches/blocks.py`, `benches/simulate.py`, `benches/pump_pulses.py`, `benches/header.py`, `soncorepll/measure.py`, `benches/blocks/.spiceinit` | the bytes |
| `corner:` | the `[[corner]]` entry of that name in `signoff/soncorepll.limits.toml` | canonical JSON with sorted keys |
| `kit:` | every file that the corner's header includes, the standard-cell netlist of the pump decks, and every file that an `.include`, `.inc` or `.lib FILE SECTION` line in them names, recursively | the bytes |

No `deck:` key is needed, because the `--write` run builds every deck in the bench code and reads no deck
file. A kit file that a line names and that does not exist is an error. Missing netlists give an error that
asks you to run `make netlists`.

`python3 benches/blocks.py --corner C --write PATH` takes the digests before its first simulation, takes them
again before it writes, and fails if any input moved in between. The document carries them under `inputs`, after
the figures. A `--write` run also fails when its netlists are not those of `build/xschem` (`$SIGNOFF_NETLIST`),
when `build/header/C.spice` is not what `benches/header.py` writes, or when its process, supply or temperature
is not the limits file's corner. A run without `--write` leaves `inputs` out of its own `corner.json`, because
under signoff it reads the netlist and header that signoff names.

`check(path, corner)` raises `StaleCorner` when the file is missing, holds no digest, or was made from other
inputs, and names up to ten keys that differ, are missing or are no longer inputs. For example:

```
soncorepll/corners/tt.json is stale at corner tt: netlist:build/xschem/charge_pump.spice differs, run `make corners`
```

`python3 -m soncorepll.provenance` checks the three committed files, and `--files C` lists the input files of a
corner. The digests of one corner take about 0.05 s of CPU time, for 137 inputs and 4.1 MB.

## Runs
The three corner files were written side by side, each with two ngspice processes, all started at 03:27:09 UTC on
24 December:

| Corner | CPU minutes | Wall minutes | Largest change of a band point against the previous file |
| --- | --- | --- | --- |
| tt | 10.43 | 6.22 | 7.1e-6 (band 7) |
| ss | 10.86 | 6.86 | 9.3e-6 (band 0) |
| ff | 20.40 | 12.40 | 1.0e-10 |

The changes in tt and ss come from the saved start of the ring runs and stay within 1e-5. The taps, the filter,
the restart lag, the pump's figures and the codes that the calibrations and the cold starts pick are identical to
the previous files, and the trim table that `make table` writes from them is unchanged. `check` passes on all three
files.

A first set, written at 03:07:58 UTC, gave the same figures. It went stale at once, because the ring runs' saved
start (`operating_guess` in `benches/simulate.py`) was then reused from any earlier run in the same folder, which
after a circuit change could hold another circuit's divider state or a node that no longer exists. The start is now
made once a process, and the files were written again.

## Limits
The model, the calibration table and the logic choose the codes at which the pump's pulse decks run, but they
are not inputs of the digest. The table is written from the corner files, so making it an input would leave the
corner files stale after every `make table`. The ngspice build is not an input either.
