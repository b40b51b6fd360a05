# Loop closing on the wrong edge pair

The divider restarts on a reference edge and gives its first edge restart_lag_s later. Its next edge comes one
divided period after that, so a ring that runs fast at vmid brings it early by 20 ns times its excess. When hold
falls on the reference edge one period after the restart, a ring that is fast by more than the restart lag over
20 ns (about 9 % with the 1.72 ns lag of the tt corner file) has already sent that divided edge while the
detector was held. The detector then pairs the reference edge with the following divided edge, and the loop
closes in boost with nearly a period of UP error. On the synthetic test corner, whose lag is 0.5 ns, a ring 4 %
fast closed with a 15.0 ns error instead of 0.5 ns.

Silicon adds a second race, because hold is a register on ref_clk and leaves the detector's reset a clock-to-output
delay after the reference edge. The detector misses that edge, and a divided edge that follows within the restart
lag is compared first. DN then runs for almost a period. With the release 0.3 ns late the model compared
-19.2 ns.

Both cases are avoided when hold falls a period before the restart edge and the divider is already stopped. The
detector then misses the edge on which hold falls, sees nothing until the restart, and compares the restart's own
pair. pll_ctrl now does this, as described in the note on the divider restart edge.

The figures above come from an earlier model, which restarted the divider one reference edge too early, run on the
synthetic corner tests/cases/corner_straight.json. With the present model, a release on the restart edge itself
compares -19.50 ns first (`python3 -m pytest -s tests/test_model.py -k restart_edge`).
