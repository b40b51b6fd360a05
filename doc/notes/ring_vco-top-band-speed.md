# Ring oscillator top band speed

The first ring reached 1410 MHz in band 7 at vctrl = 1.1 V at tt (`ring_sweep.py tt` on that cell), against the
typical aim of 1550 MHz. The aim leaves room for an extracted ring, which runs slower than its schematic.

The current-fed ring first kept regular-Vt stages. They need ring_supply within about 0.3 V of vdd to run fast, so
the source fell into triode before the top band reached its aim. Low-threshold stages run from about 1.0 to 1.3 V
and leave the source saturated. The rows are band 7 at tt from trial netlists of the cell run with `ring_vco.sp`.

| Attempt | Band 7 at tt |
| --- | --- |
| Regular-Vt stages of 8 and 4 um, 5 diode copies on ring_supply | 1154 MHz at 1.1 V, ring_supply 1.53 V |
| The same with 8 diode copies | 1343 MHz at 1.1 V, ring_supply 1.61 V |
| Low-threshold stages, pmos 8 um at 0.35 um, nmos 4 um at 0.3 um, 3 copies of a 16 um diode | 1539 MHz at 1.1 V, ring_supply 1.20 V |

The cell as it stands reaches the figures in the ring_vco section of the block figures. Its pmos stay at 0.35 um,
the shortest pfet_01v8_lvt, and its nmos at 0.3 um, twice their minimum. A longer pmos was not tried.
