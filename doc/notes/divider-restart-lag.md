# Divider restart lag

The restart passed hold, which the control cell samples from sync on ref, through the same two flops on the input clock as the stop, before the clock gate could reopen. The first divided edge then came on the third or fourth input edge after the reference edge, 2.7 ns to 4.3 ns late at 1 GHz (benches/blocks/divider_sweep.py), more than the 2 ns that the boosted pump takes within its compliance.

The stop still passes both flops, because the chain must finish its cycle before the gate closes. The restart does not need them. hold now enters the run gate as a third input beside stop and mod0, so run rises as soon as hold falls, and the latch that is open while in is low passes it to cell 0's clock on the next input edge. The hold inverter, the run pull-up and the latch were widened to shorten the path from ref to the latch. An input edge that comes less than about 0.39 ns after the reference edge at tt is missed, and the next one restarts the chain. At ss_cold the limit lies between 0.43 ns and 0.68 ns. From the restarting edge to the first divided edge takes 0.27 ns (ff) to 0.42 ns (ss_cold), and the longest latency over four input phases at 1 GHz is 1.85 ns (ss_cold), against 2.7 ns to 4.3 ns before. The wait for the ring's next edge remains, up to one input period, so at 600 MHz and ss_cold the lag can still reach about 2.8 ns. That figure is estimated from the 1 GHz runs and was not simulated.

Note that a release inside the latch's aperture gives cell 0 a late first clock edge. In a run of divider.sp at tt, N = 20, with the input edge 0.391 ns after ref, the first divided edge came 1.02 ns after ref, between the 0.84 ns and 1.70 ns of its neighbours, and every later period counted 20.

The figures come from `python3 benches/blocks/divider_sweep.py CORNER --restart 4`, which runs divider.sp at 1 GHz for N = 12 and 20 at four input phases, on the schematic netlists.
