# PFD output skew

With a 0.84 um transmission gate matching the first inverter of the true path, the skew at the end of the reset pulse was 23 ps at tt and 33 ps at ss, with upb rising before up fell. That is above the 20 ps limit, and the pump uses upb against dn, so the error shows up as static phase error.

The complement path was too fast on the edge that follows reset. The gate is now 0.64 um for each device, and the pmos of the first inverter in the true path is widened to 1.26 um so that its rising output keeps pace. The worst skew among up, upb, dn and dnb is now 3.4 ps at tt, 5.1 ps at ss and 9.0 ps at ff, and the complementary pairs cross between 0.82 V and 0.88 V.
