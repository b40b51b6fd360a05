# Count hand-back stretched every step

Each count window closes on a falling ref_clk edge, and its result then crosses two flops into the div_clk domain and two back before the sequencer can read it. The first pll_ctrl waited for that result before it changed the band or the preset for the next step, so each of the eleven counts and the last lock window added five to eight cycles to the step lengths of the plan. A cold start took 19.48 us to 19.66 us to the lock flag, and a start that needs the neighbour-band retry would have taken about 26.4 us.

The next step now starts on the edge that closes the window. Its band and preset are set at once, and the result is applied when it arrives, a few cycles into the settle. A search bit is tried on top of the one just counted, and that result may still clear the older bit. Note that the band can therefore change once more about 7 cycles into a 16-cycle search settle, which leaves 9 cycles at the final band while preset_mid holds vctrl. The ring must settle to a band change within that time. The last trim window starts the 32-cycle preset, and the band is solved and the trim divided while vctrl settles. A window never opens while the previous result is still on its way, so a slow hand-back stretches the settle instead of mixing two counts. The first lock window opens 8 cycles before the settle step ends, so the fourth lock result is back when the 128 quiet cycles end.

A cold start now takes 913 reference cycles (18.26 us) to the lock flag at every N from 12 to 20 at tt, ss and ff, which is the 912 cycles of the plan plus the cycle that the CTRL write takes to raise enable. The retry case takes 24.82 us at tt and 24.84 us at ss and ff. The retry cannot start until the vhigh count has come back, because c2 decides it, so the retry costs 328 cycles instead of 320.

The figures come from `python3 tb/logic_bench.py` with the corner files in soncorepll/corners (cold start lines and retry_lock_us_*). The bench now reads band, tap and length of each count over the window that produced it, because the outputs have moved on to the next step when the result arrives.
