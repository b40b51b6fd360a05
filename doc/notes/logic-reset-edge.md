# Reset held from time zero left the outputs unknown

The first reset test set rst_n low in its declaration. Because no falling edge reached the asynchronous reset of any flop, all 22 bits of the registered outputs stayed unknown until the first clock edge, and the test reported reset_unknowns = 22 with the clocks stopped.

This is a property of event-driven simulation and not of the flops, which reset on the level. The test now starts rst_n unknown and drives it low at 0.5 ns, as a power-on reset does, and checks the outputs at 1 ns before any clock edge, then with the clocks running, after the release and after a second reset.
