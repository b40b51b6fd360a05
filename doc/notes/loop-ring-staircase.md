# Ring curve taken as a staircase

The loop bench took each band's curve from one run that held vctrl at five levels in turn and counted each level
after a fixed wait. At ss the count at vmid in band 7 gave 1041 MHz, while a run that starts from its operating
point at vmid and counts after the bias settles gives 1064 MHz. The levels of the staircase were not settled when
they were counted, and the mechanism was not traced further once the separate runs agreed with the closed loop. The
loop then ran 1.9 to 3.1 %
faster than the curve said (ring_scale 1.019 to 1.031 in the runs of 04:30 UTC), and the model needed that ratio
as an input.

## Fix

Every level is now its own ngspice run from its operating point (``simulate.ring_curve``, shared by the loop and
blocks benches), counted after it has settled, with the clock buffer and divider as load. In the runs of 15:24 UTC
the ring held at the fitted lock voltage ran 0.05 to 0.32 % from the fitted curve (ring_fit_error_pct), and the
model takes no ring_scale in the settling comparison.
