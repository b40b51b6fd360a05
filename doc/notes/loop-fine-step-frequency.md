# Ring runs faster at the fine step

The loop bench settles the loop at a largest step of 20 ps and takes the last three cycles at 5 ps. In the runs of
`python3 benches/loop.py --corner CORNER` at 02:53 UTC (schematic netlists), the 20 ps part settled to a drift of
10.8 ps (tt), 14.8 ps (ss) and 8.4 ps (ff) over 16 cycles, and the phase error then moved by 30, 35 and 22 ps over
the three fine cycles, so every corner failed the lock test on drift. The mean clk_out period fell from 1000.03 ps
to 999.48 ps at tt, from 1000.03 ps to 999.41 ps at ss and from 1000.00 ps to 999.65 ps at ff when the step changed.
The trapezoidal rule at 50 points a cycle runs the ring 0.03 to 0.06 % slower than at 200 points a cycle, so the loop
locked at 20 ps is off lock by that much at 5 ps and starts to pull vctrl again. A run that continues another at
the same step matched a continuous run within 1.3 ps, so the handoff itself does not cause it.

This is not fixed yet. The measured cycles at 5 ps must follow enough cycles at 5 ps for the loop to settle again,
or the whole judged window must run at the step that the measurement needs.
