# Lock run over its time budget

With every cell on transistors the loop bench's lock run took 14.4 (tt), 20.8 (ss) and 15.0 (ff) CPU minutes at
20 ps steps alone, and the whole bench 16.5 to 22.5 minutes (runs of 04:30 UTC, the note "Loop closed before the
pump's bias settled"). A machine 1.6 times slower then took 37.6 minutes at ss and timed out at tt and ff against
the bench's 45-minute limit. The 20 judged cycles at 5 ps would have added about 22 s of CPU a cycle on top, and
the loop needs several R1 C1 time constants to settle again after the step changes (the note "Ring runs faster
at the fine step").

Three ways to shorten the transistor run were tried first, at tt.

* A largest step of 50 ps while settling gave a static phase error of -28 ps against -17 ps at 20 ps, and 100 ps
  did not settle. The ring's rate depends on the step, so the coarse run locks elsewhere.
* The judged window at 10 ps and 20 ps gave -14.6 ps and -17.2 ps against -14.3 ps at 5 ps, so only 5 ps keeps
  the judged figures within a picosecond.
* The XSPICE stand-ins of the first bring-up (``d_osc`` with band tables, ``d_fdiv`` behind a restart gate) took
  7.8 minutes with every cell on stand-ins, as long as half the transistor run.

## Fix

The bench now uses the two-run form of the specification. The settling run keeps the reference buffer, PFD,
pump, filter and bias on transistors and replaces the ring, the clock buffer and the divider with analog
phase-domain stand-ins. The ring is a table of its band's fitted curve that outputs the excess frequency over
N x 50 MHz, and the divider integrates it into the divided clock's phase, restarting at the edge that the
transistor divider gave in the ``open`` run. No node runs at 1 GHz, so the step follows the PFD's and pump's
edges. The run starts from the operating point at vmid, which leaves out the supply ramp and the bias settling
that the transistor lock run needed before its close.

A transistor run of ten reference cycles at 5 ps continues from the ``open`` run at the fitted lock voltage, and
shows the count and the sign of the correction. The two runs go on two threads.

## Results

`python3 benches/loop.py --corner CORNER --dir DIR` started at 15:24 UTC, the three corners side by side on the
schematic netlists, took 11.6 (tt), 11.9 (ss) and 12.2 (ff) CPU minutes and 7.7, 8.0 and 8.1 minutes of wall time.
The settling run takes 5.5 to 6.1 CPU minutes for 130 cycles with the last 20 at 5 ps, and the transistor run 3.8
to 4.0.
