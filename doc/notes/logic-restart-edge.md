# Divider restart edge

The divider's control cell samples sync on ref_clk. It holds the chain from the reference edge after sync rises and restarts it on the reference edge after sync falls, and the first divided edge follows that edge by restart_lag_s. The loop model restarted the divider in the first period whose controls showed sync low, one reference edge earlier than silicon, and the release of hold in pll_ctrl had been fitted to the model. sync was high for one period and hold fell as sync rose, so in silicon the detector was live a whole period before the restart. The reference edge in that period set UP, which then pumped at the boosted current with preset_mid already off for about 20 ns, until the restart's first divided edge. The model hid this because it restarted the divider a period early.

A one-period sync is also too short for the cell. The chain stops only at the end of the cycle that is running two input periods after the cell takes hold, and if that cycle ends after the next reference edge, the gate never closes and the divider runs on without a restart. The divider bench keeps sync high on two reference edges for the same reason.

## Fix

The model now samples sync into a control cell on every reference edge. It lets a divided edge through until two input periods after the cell's hold rises, stops the chain at the end of the running cycle, and restarts it on the edge after the cell's hold falls. A cell hold that falls before the cycle ends leaves the chain running. A falling hold always misses its own reference edge, because hold is a register on ref_clk, and `hold_lag_s` now only hides divided edges that come before the release. Each `Cycle` carries `pumped_s`, the time that UP or DN was high in that period.

pll_ctrl raises sync for two periods from the first BOOST cycle and drops hold and preset_mid on the edge where sync falls. In the table, E1 is the first reference edge of BOOST, 658 periods after the write that starts a cold start.

| Edge | sync | hold | preset_mid | boost | Divider and detector |
| --- | --- | --- | --- | --- | --- |
| E1 | rises | 1 | 1 | rises | The chain runs freely |
| E2 | 1 | 1 | 1 | 1 | The cell takes hold, and the chain stops at the end of its cycle |
| E3 | falls | falls | falls | 1 | The detector misses E3, and the chain is stopped |
| E4 | 0 | 0 | 0 | 1 | The chain restarts, and E4 is compared with the divided edge restart_lag_s later |

boost falls on E65 as before, so the loop spends 61 periods closed in boost instead of 63, and the lock flag still rises 913 periods after the start write.

## Results

The bench closes pll_ctrl around the model at tt, ss and ff for every N. It checks that sync falls with hold and preset_mid after two periods, that the first compared pair is in the period after sync falls and equals restart_lag_s within 0.1 ns, and that UP and DN are high for no more than restart_lag_s plus 0.5 ns up to the end of that pair. The plain cold starts run with `hold_lag_s` of 0, and the restart cases run with 0 and 0.3 ns and the ring scaled by 0.9 and 1.1. After the band search, the ring's excess at vmid on the kept band ranged from -8.7 % to +26.9 %.

| Corner | restart_lag_s | First compared error | Pumped up to the first pair | Restart checks |
| --- | --- | --- | --- | --- |
| tt | 1.72 ns | 1.72 ns | 1.72 ns | 45 |
| ss | 1.96 ns | 1.96 ns | 1.96 ns | 45 |
| ff | 1.60 ns | 1.60 ns | 1.60 ns | 43 |

At ff and N = 12 the ring scaled by 1.1 is above 600 MHz at vlow in band 0, so those two cases expect cal_fail with no_band and the loop held open. Every cold start locked in 18.26 us, and the neighbour-band retry locked in 24.82 us (tt) and 24.84 us (ss, ff). The model test sweeps the ring from 10 % slow to 10 % fast at vmid on the band nearest the target, with eight starting phases and both release lags, and found the first error within 0.01 ps of restart_lag_s in all 720 runs at each corner.

The figures come from `python3 tb/logic_bench.py` (320 cases, 0.4 CPU minutes) and `python3 -m pytest -s tests/test_model.py -k first_pair`, with the corner files in soncorepll/corners.
