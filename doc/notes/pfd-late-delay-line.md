# PFD late delay line

The first late delay line was a chain of four inverters with L = 4 um and W = 0.42 um. It was far too slow, because the second stage still sat at 0.5 V ten nanoseconds after the reference edge, and the large gate capacitance coupled the input edge through to overshoots of 2.27 V and -0.62 V. A chain with L = 1 um reached the right delay but spread from 1.24 ns at ff to 2.41 ns at ss.

That spread is too wide for the late test, because the tail of the UP pulse also moves with the corner. An estimate from those delays and the measured UP tail could not place the threshold inside 1 ns to 2 ns of lag at both ss and ff with useful margin.

The delay then became an RC of one res_high_po (W = 0.35 um, L = 23 um, about 22 kohm) and a 7 um by 7 um MIM capacitor, driven by a strong inverter and squared by three small ones. The RC delay spread about 1.6 to 1 over ss and ff. A sweep of the lag in 100 ps steps set late between 1.5 ns and 1.6 ns at tt, between 1.7 ns and 1.8 ns at ss and between 1.2 ns and 1.3 ns at ff.

At ss_cold late set only between 2.2 ns and 2.3 ns, so it stayed low at a 2 ns lag there, and at ff_hot it set between 1.1 ns and 1.2 ns. A mix of long-channel stages and RC was tried to cancel the temperature terms, and it raised the ss threshold without bringing ss_cold under 2.1 ns. The cold miss came from the squaring inverter and the MIM capacitor rather than the resistor, and the line was changed as the note on the late flag at ss and -40 C describes.
