# Clock buffer bench vector scope

The enable sweep first reported nine output pulses before out_enable rose at tt, where the waveform shows none. The count compared each crossing with the enable time, a vector set with `let` before the `tran` of that sweep point.

In an ngspice control block, `let` writes into the current plot, and each `tran` makes a new current plot that hides the vectors of older plots. The comparison read an undefined vector, raised no error that stopped the run, and the loop never broke.

The bench now creates every vector that it reads after a run in the constant plot, before the first analysis, and keeps loop state in shell variables set with `set`. The start-up count now reads 0 at tt and ss and 2 at ff, which matches the waveforms.
