# Hold released on the restart edge

The first pll_ctrl raised sync for one cycle and dropped hold on the reference edge after the divider had restarted. hold is a register on ref_clk, so in silicon the detector leaves reset a clock-to-output delay after that edge and misses it. With `Loop(..., hold_lag_s=0.3e-9)` and ring_scale = 1.1, the restart's divided edge then set DN until the next reference edge, and the first compared errors were -18.06 ns (tt, N = 16), -17.75 ns (ss, N = 16) and -6.88 ns (ff, N = 13). Without the lag at ff and N = 13, where the kept band runs 27 % fast at vmid, the detector paired a reference edge with the wrong divided edge (11.06 ns). These runs used a copy of the tree with the old hold and preset_mid lines, and every one of them still reached the lock flag in 18.26 us, so only the check of the first pair shows the fault.

hold now falls on the same edge as sync rises, one period before the restart. The detector misses that edge as intended, the divider is stopped for the whole period, and the first pair that it compares is the restart's reference edge and the divided edge restart_lag_s after it. preset_mid is held only during the sync cycle, so the pump acts on that first pair. A model run without the lag compares the sync cycle's edge as well and reports an error of about 21.7 ns, but that UP pulse is held by the preset and pumps only for the restart lag, as the lagged run does.

The bench runs cold starts at every N at tt, ss and ff with the release 0.3 ns late and ring_scale = 1.1, and it checks that the first compared pair lies in the restart period and equals restart_lag_s. The first compared errors were 1.72 ns (tt), 1.96 ns (ss) and 1.60 ns (ff). After the band search the ring's excess at vmid on the kept band ranged from -7.2 % to +26.9 %, and every case locked in 18.26 us. At ff and N = 12 the fast ring is above 600 MHz at vlow in band 0, so that case expects cal_fail with no_band and the loop held open.

The figures come from `python3 tb/logic_bench.py` with the corner files in soncorepll/corners. That model restarted the divider one reference edge earlier than silicon, whose control cell samples sync on ref_clk, so this release left the detector live for a period before the restart. The release was moved again, as described in the note on the divider restart edge.
