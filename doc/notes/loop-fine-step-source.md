# Fine stretch ran at the settling step

The loop bench meant to take its last 21 reference cycles at 5 ps by adding a 1 mV pulse source with a 10 ps period,
so that its corners would force the time points. ngspice-45 placed no extra points for it. In a 455 ns run of the
old deck at tt, the last 60 ns held 3083 time points, a median step of 20 ps, so every earlier loop figure was made at
20 ps. A PWL source with a point every 5 ps does force the points, but ngspice cuts the step to a tenth and the
integration order to one after every breakpoint, which gave 4.4 points for each 5 ps.

The lock run is now split into runs that continue one another. Each run ends with `wrnodev`, which writes every
circuit node as an `.ic` line, and the next run includes that file without `uic`, so its operating point only solves
the device-internal nodes. The optional fine stretch (`--fine-cycles`) is such a run, with a maximum step of 5 ps. A
run restarted this way at 300 ns matched a continuous run to within 0.7 ps on div_clk and 1.3 ps on clk_out over the
next 100 ns (tt, schematic netlists, both at 20 ps).

Device bypass (`option bypass=1`) was tried on the same 100 ns for its 31 % saving and dropped, because div_clk moved
by 30 ps and vctrl by 16 mV against the run without it.
