# Loop bench off the logic's operating point

## Seen
At tt and N = 20 the loop bench ran band 6 and trim 15, which the calibration rule gives on the ring's curves,
while the logic's own cold start sets band 5 and trim 19. The tt loop rows were judged at a lock voltage of about
0.74 V, where the chip locks at about 0.92 V.

## Cause
The logic counts divided edges in a window whose phase the ring sets, so near a tie of the counts its band search
can keep another band than the floor of the curves' counts gives. At tt the counts at vmid are 28 in band 5 and
34 in band 6, and the logic kept band 5.

## Fix
The bench closes the Verilator-built logic around the model (`soncorepll.closed_loop.calibrated`) at N = 20, on a
model corner made from its own ring runs, and runs the loop in the band and at the trim that the logic holds when
boost first rises. The pump's static currents and delivered fractions are taken at that trim. The bench prints
curve_band and curve_trim beside band and trim, and a log line when they differ.

Presets hold vctrl at a tap through the whole calibration, so the model reads each band only at the levels that
the logic holds it at. The bench starts from the ring points that the curve calibration ran, and stops the logic's
run at the first period that holds the enabled ring at a band and level that no ring run has measured, runs that
point (about 0.1 CPU minute) and starts the logic again. A band read at one level alone gets a flat curve through
that point. At tt this added band 0 and band 7 at vmid, which the logic passes through, and the two ends of band 5.
The restart lag of the model corner is 0, because the band and trim picks of the hold bench did not move with
the lag at 0, 1 and 3 ns.

A cold start that raises no boost within 2000 reference cycles, ends in cal_fail (the cause is read from the
CALFAIL register) or raises an error in the logic library fails the bench with a clear message.

## Runs
The tt run of 18:31 UTC on 23 December gives curve_band 6, curve_trim 15, and band 5, trim 19. The loop locks
there at 0.921 V, with spe_ps 33.4 ps from the transistor runs, settling_spe_ps 23.4 ps, tie_pp_ps 2.6 ps,
power_mw 3.10 and step_error_pct 7.2 %. At ss the logic and the curves agree on band 7, trim 19 (run of 17:30 UTC).
