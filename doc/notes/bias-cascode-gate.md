# Bias cascode gate

The output cascodes of iref and ibias first had their gate at a PMOS diode (W = 0.5 um, L = 8 um) fed with 5 uA
from the multiplier. The operating point showed that the diode could not carry 5 uA, so the gate sat at 40 mV and
the diode and its sink only burnt current. The PMOS mirrors of this cell need about 1.4 V of source-gate voltage at
10 uA, which leaves no room for a cascode gate between the mirror and vss anyway.

The cascode gates are now tied to vss and the diode and its sink are gone. With a threshold near 1 V the cascode
source settles about 1.3 V above vss, and the cascode stays saturated for an output up to about 1 V. The bias bench
shows iref moving by 0.03 % from 0.5 V to 0.9 V and by at most 0.64 % at 1.1 V (ff_hot). This matters because the
charge pump's iref input, as netlisted now, sits near 1.1 V at tt, above the 0.5 to 0.8 V that the cell was first sized for.
