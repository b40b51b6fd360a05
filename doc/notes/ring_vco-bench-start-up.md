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

The current-fed ring settles more slowly again, because its V-to-I stack, ring_supply and the output's coupling
node all start from rest at enable. With R1 = 43 kohm and 13.5 fF band units, at ss, band 7 and vctrl = 0.57 V, a
count from 30 ns read 878.4 MHz, against 948.7 MHz from 60 ns, 949.5 MHz from 200 ns and 950.1 MHz from 500 ns. The
early count made the pair 6-7 at ss look like a 19.3 % overlap where the settled ring gives 11.3 %. The count now
starts 60 ns after enable.

`ring_sweep.py --bias` feeds ibias from the bias cell, whose enable is high from the operating point on, so the bias
has started before the ring is enabled, as in the sequence. Band 0 at vctrl = 0.57 V at ss_cold then reads
285.4 MHz from 60 ns and 285.4 MHz from 200 ns.
