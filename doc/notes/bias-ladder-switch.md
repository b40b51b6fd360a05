# Bias ladder switch

The PMOS that cuts the ladder when enable is low was first 24 um wide. Its on-resistance lowered every tap by 1.9 %,
so Vt was 0.412 V and iref 9.74 uA at tt. The switch is now 120 um wide (about 30 ohm, 0.4 % of the
8 kohm ladder), which puts the taps within 0.4 % of their ratios of vdd and iref at 9.89 uA.

The switch does not change the ratio of Vt to vhigh minus vlow, since both come from the same ladder current, so the
trimmed crossover is unaffected either way.
