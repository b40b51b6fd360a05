# Ring oscillator temperature drift

The first cut took its fixed starving current from two copies of ibias and added a source-degenerated
low-threshold NMOS on vctrl. Both parts rise with temperature: ibias follows 1/mobility, and the control part
grows as the follower's Vgs falls. At -40 C band 5 stopped oscillating at vctrl = 0.6 V, and band 7 at 0.6 V
ran 19 % below its 27 C frequency, far beyond the 5 % that one calibration holds.

The fixed part now comes from a Vgs follower instead. ibias biases a stack of two diode-connected low-threshold
NMOS, and a third one, at the same current density, follows the stack and drives R1, so R1 carries about one
Vgs. That current falls with temperature while the vctrl follower's current rises, and the two Vgs terms cancel
in the sum. ibias now only sets the stack's bias point. The tt bench gives a drift of about 1 % at a fixed band
and vctrl from -40 C to 125 C (see the results table in the ring oscillator's datasheet section).
