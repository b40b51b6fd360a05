# Static phase error read on the divider stand-in

## Seen
The loop bench read spe_ps in the settling run's last 20 cycles: 31.3 ps (tt), 55.8 ps (ss) and 15.9 ps (ff) in
the runs of 09:11 UTC on 23 December. The same bench's two transistor runs put the zero of the filter's charge per
cycle at about -41.5, -69 and -21 ps.

## Cause
The settling run's divider stand-in reaches the PFD with a 117 ps edge, and the transistor divider with 174 ps
(ff) to 231 ps (ss). The PFD's own offset follows the edge of its input, so the settling run reads the PFD of
another loop.

## Fix
spe_ps now comes from the two transistor runs. Each reference cycle runs from 2 ns before one reference edge at
the detector to 2 ns before the next, so it holds exactly one UP and DN pulse pair and its bounds fall while the
pump is off. The charge that reached the filter over a cycle is C1 times the move of C1's plate plus C2 times the
move of vctrl, with C1 and C2 from the bench's own filter fit, and it is set against the phase error of the
cycle's reference edge (divided edge minus reference edge). A straight line through the cycles of both runs gives
the figures below. The bench fails when fewer than 8 cycles or a residual above 0.1 fC stand behind the line, or
when the charge does not rise with the phase error.

| Figure | Meaning |
| --- | --- |
| spe_ps, spe_signed_ps | Phase error at zero charge, the row's figure and its sign |
| spe_slope_ua | Slope of the line, the delivered gain that the loop sees |
| spe_slope_pct | The slope over the static Icp (mean of UP and DN at the runs' mean vctrl) at the loop's trim |
| spe_cycles, spe_residual_fc | Cycles behind the line and its rms residual |
| settling_spe_ps | The settling run's figure, printed apart |

## Runs
On the stored transistor runs of the ss run of 17:02 UTC (5 ps), the line gives -68.5 ps, a slope of 20.28 uA
(108.3 % of the static Icp) and 0.022 fC rms over 20 cycles, where the settling run read -55.8 ps. The ss run of
17:30 UTC (10 ps) gives -70.4 ps, 20.18 uA (107.8 %) and 0.028 fC. At tt, in band 5 at trim 19 where the logic
puts the loop, the run of 18:31 UTC gives -33.4 ps, 25.32 uA (107.2 %) and 0.013 fC, where its settling run reads
-23.4 ps. At ff the run of 18:57 UTC gives -21.9 ps, 26.41 uA (105.8 %) and 0.013 fC, against -16.6 ps in its
settling run.
