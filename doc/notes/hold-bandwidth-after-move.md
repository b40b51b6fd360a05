# Bandwidth after a move between the extremes

The trim is calibrated at one temperature and supply, so it fixes the crossover only where it was made. When the
die moves from -40 C and 1.89 V (cold) to 125 C and 1.71 V (hot), or back, Icp follows the supply through the
pump's unit current, and the ring's gain at the lock point follows the lock point's place in the band. The hold
bench gives, for every N, both directions and the logic's own picks where they differ from the curves', the loop's
bandwidth and phase margin at the other extreme from `soncorepll.model.loop_figures`, with the band and trim of
the calibration, the ring's curve there and Icp from the pump's own runs there (static currents at the picked
code, times the delivered fractions of the normal pump's near-lock pulse run). It also prints gain_factor, the
ratio of Icp times the ring's gain at the lock point after the move to the same product at the calibrating
extreme, at the same code.

## Figures on the present circuit

| Run (UTC start, 23 December) | Corner | bw_mhz cold to hot | bw_mhz hot to cold | pm_deg least | gain_factor | Cases under 1.4 MHz, over 2.8 MHz |
| --- | --- | --- | --- | --- | --- | --- |
| 18:03:25 | tt | 1.340 to 1.475 | 2.583 to 2.772 | 60.23 | 0.595 to 1.565 | 4, 0 of 19 |
| 18:25:19 | ss | 1.330 to 1.481 | 2.418 to 2.656 | 58.33 | 0.610 to 1.524 | 7, 0 of 24 |
| 17:36:27 | ff | 1.286 to 1.512 | 2.677 to 2.986 | 56.71 | 0.553 to 1.613 | 5, 10 of 24 |

The phase margin holds at every corner. The bandwidth misses its 1.4 MHz floor after the cold-to-hot move at all
three corners, and its 2.8 MHz ceiling after the hot-to-cold move at ff. At ss, N = 20 is calibrated cold in band
6 at trim 17 and locks hot at 1.0047 V, where the ring's gain is 645 MHz/V against 891 MHz/V cold and Icp is
16.76 uA against 19.88 uA, so the product falls to 0.610 of its calibrated value and the loop crosses at 1.360
MHz. The gain factor lies outside its budget of 0.71 to 1.40 in 64 of the 67 cases.

At tt the cold-to-hot move leaves 0.84 to 0.85 of Icp and 0.71 to 0.79 of the ring's gain. iref falls to 0.83,
which is 0.905 from the supply through the ladder tap that sets it and 0.91 from the reference resistor over
temperature. The delivered fractions stay between 97.6 % and 101.5 % at both extremes (run of 18:03 UTC), so the
loss is in the static current, not in the pulses.

## Attempt: a unit current that does not follow the supply

The bias cell sets iref by forcing a ladder tap (7/30 of vdd) across the reference resistor. In a copy of the
netlists the amplifier's reference input was taken instead from the source node of the beta multiplier (the
voltage across Rsource, 66 mV cold, 83 mV at 27 C and 1.8 V, 108 mV hot at tt), and the reference resistor was
shortened from 3 x 59.58 um to 3 x 10.39 um so that iref at tt, 27 C and 1.8 V stays at 9.88 uA against 9.89 uA.
iref then rises from 8.13 uA cold to 11.96 uA hot, where it fell from 10.70 uA to 8.84 uA (operating points of the
bias cell loaded by the pump at trim 16, tt). No file under xschem or spice was changed. The copy was kept in the
run folder build/hold_work/lever, where bias.spice differs in XMtap's gate and the three XRreference lengths, and
the bench read it through SIGNOFF_NETLIST.

| Run (UTC start, 23 December) | Netlist | bw_mhz cold to hot | bw_mhz hot to cold | pm_deg least | gain_factor | Calibrated bw_mhz, cold and hot |
| --- | --- | --- | --- | --- | --- | --- |
| 18:03:25 | present | 1.340 to 1.475 | 2.583 to 2.772 | 60.23 | 0.595 to 1.565 | 1.93 to 2.01, 1.91 to 2.05 |
| 17:42:26 | attempt | 1.753 to 1.919 | 2.024 to 2.174 | 61.40 | 0.815 to 1.173 | 1.52 to 1.58, 2.51 to 2.69 |

Both runs are at tt with `--jobs 1` (18.97 and 19.40 CPU minutes). With the attempt every moved case at tt lies
inside 1.4 to 2.8 MHz and every gain factor inside 0.71 to 1.40, and the picks and hold margins are unchanged
(48.0 mV), since the ring and the taps are unchanged. The cost is that Icp times R1 is no longer fixed by a
resistor ratio and a code, so the calibrated loop itself moves with temperature. A calibration cold now crosses at
1.52 to 1.58 MHz and one hot at 2.51 to 2.69 MHz, where both were near 2 MHz. The ss and ff
corners were not run with the attempt, and the blocks bench, whose ss corner is hot and whose ff corner is cold,
was not run with it either. The change is not adopted.

A unit current that does not follow the supply but keeps its present temperature behaviour would remove only the
supply's 0.905 and leave the ring's part of the product. At tt the cold-to-hot product would then be about
0.66 to 0.74 and the bandwidth about 1.48 to 1.63 MHz, and hot to cold about 1.32 to 1.42 and 2.34 to 2.51 MHz,
which is estimated from the runs above and was not simulated.
