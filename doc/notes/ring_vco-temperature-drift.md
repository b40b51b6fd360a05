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
