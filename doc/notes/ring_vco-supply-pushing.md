# Ring oscillator supply pushing

The first ring moved by 9.4 % at a fixed band and vctrl when vdd moved by 5 % (`ring_sweep.py tt --drift 5 0.9`).
Its starving pmos were 64 um wide and sat in triode. At tt, band 4 and vctrl = 0.85 V the stage's top node stayed
55 to 70 mV below vdd at 1.71, 1.8 and 1.89 V (`ring_vco.sp` with the mean of top1 measured), so the stages ran as
plain inverters from vdd behind a small resistance and their edges followed the supply.

The ring now runs from its own node, ring_supply, which a saturated pmos fed from the V-to-I current charges
through a 1.6 pF MIM reservoir. The three stages draw exactly that current, so ring_supply settles where their load
line meets it, and vdd reaches the ring only through the output resistance of the source. Three attempts led there.

| Attempt | ring_supply | Pushing for 5 % of supply |
| --- | --- | --- |
| Shared supply node, regular-Vt inverters of 8 and 4 um, 5 copies of a 4 um diode | 1.44 to 1.52 V | -8.1 % and +6.7 % |
| The same with a 16 um diode, for a lower saturation voltage | 1.49 to 1.56 V | -6.3 % and +4.6 % |
| Low-threshold inverters, so ring_supply falls to about 1.05 V | 1.05 to 1.06 V | -1.4 % and +1.2 % |

The regular-Vt rings needed ring_supply within 0.3 V of vdd, which left the source in triode. The rows are band 7
at vctrl = 0.85 V, tt and 27 C, from trial netlists of the cell run with `ring_vco.sp`. The final cell gives the
figures in the ring_vco section of the block figures, and it moves by at most 1.1 % over 1.71 to 1.89 V at 27 C
(`ring_sweep.py tt --drift 5 0.9`, schematic netlists, ideal ibias source).

The ring swings between vss and ring_supply, about 1.0 to 1.3 V, so its output reaches the vdd domain through a
34 fF MIM capacitor into an inverter that a 100 kohm res_high_po biases at its own threshold. With the first output
inverter on vdd instead, the low-threshold ring gave a duty cycle of 3 to 36 % at tt and stopped switching in band
7 at vctrl = 0.6 V.
