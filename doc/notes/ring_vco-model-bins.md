# Kit model bins that abort ngspice

Some transistor sizes fall into model bins whose parameters are invalid in ngspice: nfet_01v8 with W = 4 um,
nf = 2, L = 1 um stops with "Dsub is negative", and nfet_01v8 with W = 6 um, nf = 3, L = 0.15 um stops with
"u0 at current temperature is not positive". The simulation then aborts before any analysis.

The cell avoids those finger widths, and the sweep script fails on any "Fatal" or "aborted" line in the
ngspice log, so a resize that lands in such a bin shows at once instead of as a missing measure.
