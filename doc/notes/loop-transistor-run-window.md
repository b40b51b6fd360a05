# Transistor run locked outside its window

The ten transistor cycles of the loop bench started at the lock voltage fitted from the ring runs. The held
transistor ring ran 0.11 % (tt), 0.32 % (ss) and 0.05 % (ff) faster there, at 20 ps, and faster again at the run's
5 ps step, so the divided edge walked away from the reference. At ss the first compared edge was 34 ps late and
the last 703 ps early, three and a half times the 200 ps lock window, and the run was still reported locked,
because it checked the count and the sign of the plate's move but not the window. Ring edges were counted in nine
of the ten divided periods, and the sign test had no least move. The model was compared with the same ten cycles,
with the ring's rate fitted from their first cycle, and a 100 ps step moves C1's plate by only about 0.4 mV in ten
cycles, so the start's own error was as large as the response being judged.

## Fix

The open run now sets vctrl and C1's plate where the held ring, at the transistor run's 5 ps step and with the
divider as its load, runs within 0.02 % of 1 GHz over ten reference cycles, by tries continued from one lead-in
and secant steps between them. The transistor run is made twice from that state, with and without a 100 ps step
of the reference at the third compared edge. The window, the count and 20 ring edges in each of the ten divided
periods are judged on the stepped run. The sign of the correction, the plate move (at least half of the model's)
and step_error_pct are judged on the difference of the two runs, and the model takes its ring rate and gain from
the open run.

## Results

In the runs of `python3 benches/loop.py --corner CORNER --dir build/loop_CORNER` started at 20:47 (tt), 21:04 (ss)
and 21:18 UTC (ff), on the schematic netlists, the open run set the ring within 133 ppm (tt), 1 ppm (ss) and 1 ppm
(ff) of 1 GHz. The stepped run counted ten divided edges with 20 ring edges in each of its ten divided periods,
and its worst edge was 73.2, 169.2 and 97.5 ps from its reference edge. The difference of the two runs moved C1's
plate by 1.07, 1.09 and 1.05 times the model's move, and step_error_pct was 5.1, 4.6 and 4.0 %.
