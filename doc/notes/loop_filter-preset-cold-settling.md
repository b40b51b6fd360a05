# Loop filter preset settling at ss and -40 C

The preset gates were first standard-threshold devices (16 um NMOS and 32 um PMOS into C1). At ss, -40 C and 1.71 V
both devices of a gate are close to threshold at mid-rail, and one gate measured 2.4 kohm at 0.85 V. The step from
0 V to vhigh did not settle to 5 mV within 1 us, and the step from vdd to vmid took 593 ns against the 640 ns
budget.

All preset gates and the boost gate are now low-threshold devices (nfet_01v8_lvt and pfet_01v8_lvt). The plate gates
stay under 300 ohm at every corner, and the worst preset settles in 368 ns at ss and 353 ns at ss_cold. The same
change flattened R1b over vctrl from about 4 % to 1 % at tt. The leakage at vctrl stays near 0.5 nA at 125 C,
mostly junction leakage, against the 8 nA limit.
