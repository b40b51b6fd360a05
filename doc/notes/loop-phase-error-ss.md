# Static phase error at ss

The locked loop settles with the divided edge 99.7 ps early at ss, against the 120 ps limit, while the pump alone
gives 10.8 ps and the PFD alone 0.1 ps there (`signoff sim signoff/charge_pump.toml pump`,
`signoff sim signoff/pfd.toml pfd`). The settling run of 15:24 UTC gives -14.3 ps at tt and +1.2 ps at ff.

## Cause

In the locked loop UP and DN fire every cycle for about the PFD's reset width. The dump switches, which steer each
source's current away while its pulse is off, return charge onto the pump's own bias lines at every edge. In a
probe of the ss lock run, pbias and nbias moved by +28 mV and -41 mV during the pulses, so the sources delivered
about 70 % of Icp times the pulse width, and the DN leg lost more than the UP leg. The net is about +1.25 fC a
cycle that the loop must cancel with an early divided edge. The pump's leakage accounts for about 1 ps. The
divided clock's slower edge into the PFD adds -20 ps (ss), -14 ps (tt) and -10 ps (ff).

The pump bench cannot see this, because it fires aligned pairs from ideal sources with the bias lines settled
between pairs, which is why the pump alone gives only 10.8 ps.

## Attempt

Giving the dump switches their own bias lines (pdump and ndump) in the charge pump moved the loop's error at ss
from -102 ps to -28 ps in a trial run, but it raised the pump bench's own figure to 30, 37.7 and 45.4 ps at tt,
ss and ff, past the 45 ps stretch goal at ff, and put the first boosted pair's charge at ff over its budget. It
was not adopted. The row is met with 20 ps to spare, and the cause stands in `signoff/pending`
(`loop_phase_error_ss`) until the pump is redrawn with the layout.
