# BAND and TRIM writes reached a locked loop

pll_ctrl refused writes of N, BAND and TRIM only while the sequencer was busy, and TRACK is not busy. In auto mode at tt, N = 20, a write of BAND = 6 after lock was accepted without pslverr. The band output read 6 from the next cycle, which puts the ring at 1179.6 MHz at the locked vctrl, and out_enable stayed high for three more cycles, so the core saw that clock. A write of TRIM = 31 was also accepted with the loop locked, which sets a crossover of 4.57 MHz and 36.6 degrees of margin with the sampling delay. Manual mode behaved the same.

The cause is that the refusal rule followed the sequencer's busy flag, and the band and trim outputs followed their registers on every cycle, whatever the output gate did.

In auto mode a write of BAND or TRIM while the logic calibrates or tracks is now refused with pslverr, and nothing moves. In manual mode a write while tracking is taken as a write of N: the lock flag falls on the write, and the loop goes through STOP, the preset, boost and settle steps with the new value. The n, band and trim outputs now move only while out_enable is low and the sequencer is out of TRACK, so the output gate closes a cycle before the band or trim moves.

The logic bench covers the four cases at tt ("BAND write while locked in auto mode refused" and its TRIM, manual and retune forms). In the logic bench run of 03:09 UTC on 24 December, both manual writes moved their output one cycle after out_enable fell and relocked 5.78 us after the write.
