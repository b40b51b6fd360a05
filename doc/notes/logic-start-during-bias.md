# Start during the bias cut the bias short

After enable is written from idle, pll_ctrl waits 64 cycles in BIAS with preset_mid high, so that the bias cell and the pump's bias lines settle before the band search. A start bit written during that wait was taken as a recalibration of a running loop. It sent the sequencer through STOP, which starts the search on the next cycle, so the rest of the bias wait was lost. An enable-only start opens its first count window 80 cycles after enable rises (64 of bias and 16 of search settle) and raises the lock flag 913 cycles after the write. With a start written 1 and 5 cycles after enable rose, the first window opened 19 and 23 cycles after enable, which left the bias only 3 and 7 cycles. A start written 63 cycles in, on the last edge of the bias, delayed the search by the STOP cycle, and the first window opened 82 cycles after the enable write instead of 81. A write of N during the bias is refused with pslverr, because the logic is busy, and it left the sequence alone.

A start that arrives while the logic is in BIAS is now ignored by the sequencer, because the search follows the bias anyway. The other fields of that CTRL write are stored as from any CTRL write, and manual is read when the bias ends. Every other start, stop and retune keeps its timing.

The logic bench writes a start 1, 5 and 63 cycles after enable rises and an N of 14 five cycles after it, at tt and N = 16. Each case checks that the first window opens at least 64 cycles after enable and in the same cycle as in an enable-only start, that boost rises once, that the lock flag rises as late as in that start and holds for 200 cycles, and that the counts replay through `model.calibrate` as one calibration. The N case also checks the pslverr and that N still reads 16. Before the change the three start cases failed and the N case passed. After it `python3 tb/logic_bench.py` gives 324 cases, failures = 0 and false_locks = 0 in 0.4 CPU minutes with the corner files in soncorepll/corners, every new case opens its first window 80 cycles after enable, and the 320 earlier cases print the same lines as before, with the cold starts at 18.26 us and the retry at 24.82 us (tt) and 24.84 us (ss, ff).
