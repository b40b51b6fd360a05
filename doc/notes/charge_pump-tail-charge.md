# Charge pump tail charge

With plain source switches, the node between each switch and its current source kept its charge after the switch opened, and the current source drained it into out. A two-leg test deck at tt (32 uA, 1 um long sources, 400 ps pulses) gave 26.2 fC for one UP pulse and 18.9 fC for one DN pulse, against 12.8 fC expected, so the pair was 7 fC out of balance.

Each leg now has a small dump switch that ties the source node to its own bias line (pbias or nbias) while the leg is off. The UP dump is gated by up and the DN dump by dnb, so the tail ends within about 2 ns instead of running on through the reference period. The returned charge lands on pbias and nbias, which carry a 1.8 pF MIM capacitor each to keep the bump to about 10 mV. The switch widths then set the balance, because the UP and DN turn-on delays differ. The widths in the schematic (3.5 um up, 5 um down) hold the pair within 1.1 fC at tt, ss and ff.
