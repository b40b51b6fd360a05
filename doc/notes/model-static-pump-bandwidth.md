# Bandwidth from the static pump current

The blocks bench printed a bandwidth of 1.90 to 2.17 MHz at every corner, computed with the pump's static current.
Near lock the first pump delivered only 0.60 to 0.81 of that current per unit of lead, so with the measured
fractions the crossover at ss fell to 1.36 to 1.46 MHz, and N = 14, 15 and 20 were under the 1.4 MHz limit. The
pump was also simulated only at codes 8, 16 and 31 and interpolated between them, while the calibration picks codes
8 to 14, so a leg of bit 0, 1 or 2 that carried no current changed no printed figure.

## Cause

`loop_figures` took Icp from `pump_current`, the static current at the code. The delivered fractions were measured
only in the loop bench, at its one code, and the blocks bench never measured them.

## Fix

The blocks bench simulates the static currents at every code from 1 to 31, calibrates every N on the ring's curves,
and then runs the pulse deck of the loop bench (pulses every cycle, pairs led by 100 and 300 ps on each side after
six aligned pairs, and boosted pairs led by 1 and 2 ns) at each code that a calibration picks. The corner file
holds the delivered fractions per code. `loop_figures` takes Icp from `near_lock_current`, the static current at
the lock voltage times the fractions at that code, and refuses a code that has no figures of its own. The
time-domain loop of the logic bench takes the mean fractions of the measured codes for a code that only a
perturbed ring makes the logic pick, and says so in its docstring.

`tests/test_model.py` shows that a pump delivering 0.75 of its current lowers the bandwidth by that share, that a
missing code is refused, and that an open bit-2 leg moves bw_mhz at every N whose code holds bit 2.
