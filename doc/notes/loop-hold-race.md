# Control edges raced the reference at the detector

The loop bench drove pll_ctrl's outputs (sync, hold, preset_mid, boost) 0.3 ns after each source edge of the
reference. The reference reaches the PFD through the pad, the reference buffer and the PFD's input 0.70 to 0.80 ns
after the source edge, so hold fell before the edge that clocked it in reached the detector, and the detector
compared that edge. At ff this added a pulse to the start of the acquisition, and the model, which releases hold
after that edge, missed the settling run by 140.6 % (`python3 benches/loop.py --corner ff` on the same
schematic netlists, with the bench as it is now but for this delay).

## Fix

The controls now change 1.1 ns after the source edge, after the detector has seen the edge. In the runs of
15:24 UTC step_error_pct is 8.1 % (tt), 18.6 % (ss) and 5.3 % (ff).
