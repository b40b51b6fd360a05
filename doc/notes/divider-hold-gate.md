# Divider hold gate closing late

The hold stops the chain by gating cell 0's clock on the period after mod_out of cell 0 rises. At 2.2 GHz at tt, mod_out rose with a slow edge under its wire and gate load, and the gate's latch, which must settle while the input clock is low, closed one period late. The chain then paused one period after the end of its cycle, mod_out fell, the gate opened again and the hold never took. The divider still counted, so only the restart latency showed the fault.

The mod_out inverter of div23_cell was doubled, and the nmos of the run gate and the latch in divider_control were widened. The sweep now also fails a run whose restart comes later than four input periods plus 1 ns.
