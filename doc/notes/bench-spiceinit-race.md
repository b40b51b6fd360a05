# Bench runs without the kit's compatibility mode

## Seen
In a trial of the ring's load at tt, eight ring runs side by side in one run folder gave bands 2 to 5 1.1 to 2.7 %
slow against the same decks run alone. The logs of the slow runs said "No compatibility mode selected!" and had no
"option SCALE" lines, where every other log had both.

## Cause
`run_ngspice` copied `.spiceinit` into the run folder before every run. `shutil.copyfile` truncates the target
first, so an ngspice started a moment earlier in the same folder could read an empty or partial file and run
without `set ngbehavior=hsa` and the kit's scale. The blocks and hold benches run their ring decks side by side in
one folder, so a bench could take a band's curve from such a run.

## Fix
`simulate.place_spiceinit` writes the file under a name of its own and renames it into place, and leaves an equal
file alone. In the repeat of the trial (started 16:52 UTC on 23 December) every log holds the compatibility mode,
and the eight bands at tt match the committed corner file within 0.0043 %.
