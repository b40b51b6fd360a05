# Ring frequency drifts after a band change

The loop bench counted ring cycles 5 to 15 after the supply was applied. Its ring deck (ring, bias cell and clock
buffer, vctrl tied to the vmid tap), run on to 1.2 us at ss in band 7, showed the frequency still rising long after
the bias had settled: 1007.7 MHz over cycles 5 to 45, 1011.9 MHz after 100 ns, 1015.8 MHz after 500 ns and
1017.7 MHz after 1.1 us, while vctrl, ibias and the ring's nbias stayed within 1 mV. The drift comes from the
bottom plates of the band capacitors whose switch is off. Each plate floats on the off switch's drain, is pumped by
the ring's swing through the drain junction, and leaks back only slowly. Over the same run the mean voltage of
switch1_0 rose from 0.37 V to 0.52 V.

The bench now starts each ring run from an operating point, loads the ring with the clock buffer and the divider,
and counts windows of 16 ns from 16 ns on, so its counts describe a ring shortly after a band change. The lock run
then sees the plates drift further. In runs of the bench with 64 boosted cycles and 110 compared cycles (schematic
netlists of 01:45 UTC), the locked loop at 1 GHz sat at a vctrl where the bench's own curve gives 997.0 MHz at tt,
991.4 MHz at ss and 998.3 MHz at ff, so the closed loop ran 0.3 %, 0.9 % and 0.2 % above its ring run. The model
built from these curves starts with that much more frequency offset than the transistors. Holding the off plates at
a defined voltage would remove the drift, and that change belongs to the ring cell.
