# Hold across temperature at ss, upper end of a band

The blocks bench's hold row missed at ss by 12.7 mV once every band that a calibration at either extreme picks was
simulated at both extremes (runs of 22:15 UTC on 22 December). A calibration at -40 C and 1.89 V kept N = 17 in
band 5, and at 125 C and 1.71 V band 5 needs 1.035 V for 850 MHz, above vhigh. At tt and ff the least margin was
22.4 and 22.3 mV.

## Cause

The taps are fixed fractions of vdd, while the ring's frequency at a fixed vctrl moves little with supply. From
1.89 V to 1.71 V vhigh falls by 108 mV and vmid by 84 mV. A calibration at -40 C and 1.89 V searched at a vmid of
0.879 V, where band 5 counted 29 and band 6 counted 35 for N = 17. The search keeps the nearer count to 32 and the
slower band on a tie, so it kept band 5 with the target at 0.979 V, high in its window. At 125 C and 1.71 V the
window's top is 1.022 V, and the ring, which slows by about 3 % over temperature at the window's upper end, needs
1.035 V. In the other direction, from 125 C and 1.71 V to -40 C and 1.89 V, the least margin was 35.1 mV at ss, so
the cold-to-hot move was the binding one at all three corners, and a search centre a little lower in the window
suits it.

## Fix

vmid now taps 13.5 of the ladder's 30 units instead of 14 (0.448 of vdd instead of 7/15). One ladder unit is made
of two res_high_po of 1.075 um, which together equal one 3.43 um unit, and vmid taps between them, so vlow, vhigh
and iref stay where they were (bias bench, runs of 01:49 UTC on 23 December).

The tap was chosen from a sweep of the model. The corner files that the blocks bench wrote for the extremes in the
runs of 22:15 UTC (every band picked there simulated, the others scaled from their neighbours) were calibrated
with `soncorepll.model.calibrate` for N = 12 to 20 with vmid scaled from 0.93 to 1.01 of its old ratio in steps
of 0.0025 to 0.005. The least margin stays positive at tt, ss and ff from about 0.932 to 0.991 of the old ratio;
13.5 units is 0.964 of it, near the middle of that range. The sweep gave 48.2 mV (tt), 15.4 mV (ss) and 22.3 mV (ff)
there.

The blocks bench at ss with the new tap (`signoff sim signoff/soncorepll.toml blocks --corner ss`, 01:40 UTC on
23 December), with every band picked at either extreme simulated at both, gives hold_margin_mv = 15.0 mV, at
N = 20 from cold to hot, in band 6 at 1.0067 V; from hot to cold the least is 35.2 mV. The calibrated codes at ss
stay 17 to 21, at tt they move from 16 to 19 to 15 to 17, and at ff they stay 12 to 16.

## What is left

The margin at ss is 15 mV against a cold-to-hot move of about 160 mV relative to the window's top for a target high
in band 5. That move is set by the supply-ratioed window (about 100 mV of it) and the ring's drift at the window's
ends (`ring_temperature_edges` in `signoff/pending`). Taps referred to a voltage that does not follow the supply,
with the pump's unit current referred to the same voltage so that the trim stays ratiometric, would remove the first
part.
