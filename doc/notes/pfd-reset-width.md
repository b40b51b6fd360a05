# PFD reset width

The first reset path used two inverters with L = 0.5 um, and the reset pulse came out at 565 ps at tt, above the 500 ps limit before any corner was run. With minimum length inverters the pulse was 293 ps at tt, 388 ps at ss and 226 ps at ff, so ff fell under 250 ps.

The two delay inverters now use L = 0.25 um. The pulse is 348 ps at tt, 448 ps at ss and 275 ps at ff. The window is only just wide enough for the gate delay spread, so if you change the flop, the reset gate or the output loads, rerun ss and ff.
