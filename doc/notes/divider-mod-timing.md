# Divider modulus timing at the input end

The first cut set each cell's end-of-cycle flop on the input edge after its output rose. Cell 0 then sampled mod_out of cell 1 one input period after the edge that started it, so two clock-to-Q delays had to fit in one period. At 1.87 GHz at tt they took about 500 ps of the 535 ps period. The count for N = 12 was still right, but mod_out of cell 0 rose twice, the hold stopped the chain in a wrong state and the first edge after the restart came 7 ns late.

Each cell now sets its end-of-cycle flop on the edge where its output rises (next M = not Q and mod_in) and swallows by holding its output high one more period (next Q = not Q or M and p). The same division ratio results, but the modulus signal from the next cell now has two input periods to arrive, and every path that the input clock times directly is a single clock-to-Q delay.
