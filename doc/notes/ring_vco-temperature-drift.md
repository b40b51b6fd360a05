# Ring oscillator temperature drift

The first cut took its fixed starving current from two copies of ibias and added a source-degenerated
low-threshold NMOS on vctrl. Both parts rise with temperature: ibias follows 1/mobility, and the control part
grows as the follower's Vgs falls. At -40 C band 5 stopped oscillating at vctrl = 0.6 V, and band 7 at 0.6 V
ran 19 % below its 27 C frequency, far beyond the 5 % that one calibration holds.

The fixed part now comes from a Vgs follower instead. ibias biases a stack of two diode-connected low-threshold
NMOS, and a third one, of the same size as the vctrl follower, follows the stack and drives R1, so R1 carries
about one Vgs. That current falls with temperature while the vctrl follower's current rises, and the two Vgs
terms cancel in the sum. ibias only sets the stack's bias point. At tt, band 5 and vctrl = 0.9 V, the frequency
now moves by less than 1 % from -40 C to 125 C.

Supply drift is not fixed by this. The lightly starved ring still runs about 9 % faster or slower for a 5 %
change of vdd, because its edges depend on the inverters' drive as well as on the starving current, and that
drive rises with vdd.

## Current-fed ring

The current-fed ring of the supply fix keeps the same V-to-I converter, but a ring whose current is fixed slows
down when it is hot, because its stages need a higher ring_supply for the same current. With the first values
(R1 = 37 kohm, R2 = 5.3 kohm) band 4 moved by -9.0 % and +9.1 % at vctrl = 0.6 V and by +3.4 % and -5.7 % at
1.1 V, from -40 C and 125 C against 27 C. Each attempt below is band 5 at tt and 1.8 V, as a change from 27 C to
-40 C and to 125 C.

| Attempt | vctrl = 0.6 V | 0.85 V | 1.1 V |
| --- | --- | --- | --- |
| R1 = R2, about 8.4 kohm, so the Vgs terms cancel (band 4) | +3.5, -4.1 % | +4.5, -5.9 % | +6.1, -8.0 % |
| R1 about 57 kohm, R2 of res_high_po and res_xhigh_po | -3.4, +5.7 % | +0.4, -1.5 % | +3.0, -4.7 % |
| More res_xhigh_po in R2 (band 4) | +1.1, -1.3 % | +2.6, -4.0 % | +4.3, -6.1 % |
| nmos of the stages as wide as the pmos (6 um each, from 4 and 8 um) | -5.0, +5.0 % | -0.9, +0.0 % | +1.6, -3.3 % |
| R1 = 43 kohm, R2 = 21 kohm of res_xhigh_po, nmos 8 um and pmos 6 um | -3.4, +3.4 % | -0.1, -0.4 % | +1.9, -3.2 % |
| R1 = 48 kohm with the same R2 and stages, 12.5 fF band units | -3.2, +3.5 % | -0.7, -0.1 % | +1.5, -2.9 % |

Cancelling the Vgs terms leaves only the ring's own drift and the positive tempco of res_high_po, which both slow
the hot ring. res_xhigh_po does not help as a negative tempco, because in the kit's model it stays flat
(14.14 kohm at 27 C and 14.12 kohm at 125 C, against +5.8 % for res_high_po). It is used for R2 for that flat
tempco. A wider nmos in the stages lowers the ring_supply that a given current needs, which moves the hot drift
at high vctrl by about 2 %. The last row is the cell as it stands. Its drift at vctrl = 0.6 V is larger than at
the window centre, because the Vgs terms then carry a larger share of the current, but it stays within the 5 %
that one calibration holds, where the first ring drifted by up to 12 % at 0.6 V.

The rows come from `ring_vco.sp` on trial netlists of the cell, with the ideal ibias source.
