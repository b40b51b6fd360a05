# Reference buffer Schmitt delay

The first Schmitt trigger used a 1 um nmos stack, a 2 um pmos stack and feedback devices half as wide. Its hysteresis was 500 mV, with the rising threshold at 1.13 V, and the delay from ref_in to ref_pfd was 445 ps at tt. Part of that delay was the climb of the 1 ns input edge to the high threshold, about 130 ps, and the weak stack then switched slowly into two branch inverters.

The stack is now 3 um for the nmos and 6 um for the pmos, and the feedback devices are 0.42 um and 0.84 um. Hysteresis is 155 to 210 mV over tt, ss and ff. The delay from ref_in to the rising edge of ref_pfd is now 240 ps at tt, 289 ps at ss and 195 ps at ff.
