# Ring runs faster at the fine step

The loop bench used to settle the loop at a largest step of 20 ps and take the last three cycles at 5 ps. In the
runs of `python3 benches/loop.py --corner CORNER` at 02:53 UTC (schematic netlists), the 20 ps part settled to a
drift of 10.8 ps (tt), 14.8 ps (ss) and 8.4 ps (ff) over 16 cycles, and the phase error then moved by 30, 35 and
22 ps over the three fine cycles, so every corner failed the lock test on drift. The mean clk_out period fell from
1000.03 ps to 999.48 ps at tt, from 1000.03 ps to 999.41 ps at ss and from 1000.00 ps to 999.65 ps at ff when the
step changed. The trapezoidal rule at 50 points a cycle runs the ring 0.03 to 0.06 % slower than at 200 points a
cycle, so the loop locked at 20 ps is off lock by that much at 5 ps and starts to pull vctrl again. A run that
continues another at the same step matched a continuous run within 1.3 ps, so the handoff itself does not cause
it.

The loop needs many cycles to settle again at 5 ps. A stretch of 18 cycles at 5 ps was run with the bench's own
`loop_deck` from the saved state of the last settling run of `python3 benches/loop.py --corner CORNER` with
the early close (started at 03:37 UTC, schematic netlists), and judged with its `loop_figures`. At tt the phase error went from -24.4 ps to -70.8 ps within 8 cycles and was back
to -54.0 ps after 18, still moving by 2.3 ps a cycle. At ss it went from -109.0 ps to -167.1 ps and back to
-148.5 ps, still moving by 2.8 ps a cycle. The stretches took 436 s (tt) and 395 s (ss) of CPU time, 22 to 24 s a
reference cycle against about 10 s at 20 ps. Settling again takes a few times the filter's R1 C1 time constant of
about 16 reference cycles, so a stretch that also holds the 20 judged cycles would add well over 20 minutes to a
bench that takes 15 to 19 minutes at 20 ps.

The bench therefore judges lock, the static phase error, the TIE, the spur and the power over the last 20 settled
cycles at 20 ps, and prints a line that says these cycles ran at 50 steps a VCO cycle. The 5 ps stretch can be
added with `--fine-cycles`, and is off by default.
