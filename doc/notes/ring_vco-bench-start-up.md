# Ring oscillator bench start-up

The first bench measured six periods starting 8 ns after enable. nbias rests at 0 V while the ring is off and
is charged by one bias copy of about 50 uA, so it takes about 25 ns to settle at tt. The early periods were
up to 9 % long at low vctrl (931 MHz instead of 1025 MHz in band 7 at 0.6 V), which made the bands look wider
and the gain steeper than they are. The bench now starts measuring 30 ns after enable.

A second fault hid behind it. A ring too slow for the first run is run again for longer, but ngspice starts a
new plot for that run, in which the threshold vector of the first run does not exist, so every measure of the
second run failed (band 0 at 0.5 V at ss_cold). The deck now sets the threshold and the start time again
after the second run, and that run starts measuring 100 ns after enable.

Note that the loop gives the ring 64 reference cycles after enable, far longer than this settling time.
