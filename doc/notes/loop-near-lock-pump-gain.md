# Pump gain near lock

Over the loop bench's ten transistor cycles the loop corrected a small error more slowly than the model, which
missed by 24.9 % (tt), 23.6 % (ss) and 22.4 % (ff) (transistor_step_error_pct, runs of 14:11 UTC). By the tenth
cycle the model was 58.5, 165.7 and 23.8 ps away from the transistors.

## Cause

Two causes of about equal size were found.

The model took its normal pump fractions from single 400 ps pulses, one leg at a time, which gave about 0.70 for
UP and 0.77 for DN. Near lock both legs fire every cycle for the PFD's reset width (about 370 ps at tt, 470 ps at
ss and 300 ps at ff), and the pump's own bias lines move. In a probe at tt, pbias rose by 20 mV and nbias fell by
27 mV within about four cycles, while ibias and iref stayed. A deck of the PFD, pump, bias cell and filter at the
lock voltage, fired with leads of 20 to 400 ps after aligned cycles, gave the incremental fractions below. The two
legs are the other way round from the single pulses.

| Leg | tt | ss | ff |
|---|---|---|---|
| UP, near lock | 0.797 | 0.757 | 0.810 |
| DN, near lock | 0.679 | 0.604 | 0.686 |
| UP, DN, single 400 ps pulses | 0.696, 0.783 | 0.707, 0.769 | 0.711, 0.764 |

The charge per cycle in the transistor run agrees with that deck (-3.47 fC against -3.42 fC for a 235 ps lead at
tt), so R1, C1 and C2 are not at fault.

The transistor ring also speeds up during the run, above its fitted curve scaled by its rate in the first cycle.
By the tenth cycle it runs 0.45 (tt), 1.31 (ss) and 0.20 MHz (ff) above it. A held ring at the lock voltage
creeps by 0.38 MHz at tt and 0.94 MHz at ss between 140 and 340 ns, which explains most of this, and the rest
shows only with the loop running. Its cause was not found. The ring's gain is not at fault, since the held runs
give 829.5, 905.6 and 915.9 MHz/V, within 0.5 % of the fitted slope.

With the near-lock fractions and the ring's rate as recorded, the model came within 7.5, 2.6 and 3.1 ps of the
transistors at the tenth cycle.

## Fix

The bench's pulsed run now fires six aligned pairs into the normal pump, then pairs in which UP or DN leads by
100 ps and by 300 ps, and takes each fraction from the difference of the two leads' charge over the static
current times 200 ps. The aligned part of each pair belongs to the static phase error, not to the gain, so it
cancels. Six warm-up pairs were needed, because at ss the UP fraction still read 0.800 after three against 0.780
after six. The boosted fractions are taken as before.

In the runs of `python3 benches/loop.py --corner CORNER` started at 15:24 UTC the bench measured these fractions:

| Fraction | tt | ss | ff |
|---|---|---|---|
| UP, DN near lock | 0.806, 0.670 | 0.780, 0.600 | 0.815, 0.676 |
| transistor_step_error_pct | 16.9 % | 14.5 % | 15.3 % |

The settling run's step_error_pct stayed at 8.1 % (tt), 18.6 % (ss) and 5.3 % (ff), because its largest
differences fall in the boosted cycles. The ring's creep is not modelled, and stands in `signoff/pending`
(`loop_fit_offset`).
