# Charge pump boost balance

The boosted pair first came out 10 to 20 fC out of balance, because the DN boost switch is driven through a NOR gate whose stacked PMOS pull-up was slow. Widening the boost switches apart from the normal ones brought the charge into balance but broke the DC match. With the boost switches at 8 um up and 40 um down instead of 10.5 um and 15 um, the boosted UP and DN currents differed by about 10 %. The reason is that the switch drop degenerates the source, and the diode's replica switch only matches a boost switch of exactly three times the normal width.

The boost switches now stay at three times the normal switches (10.5 um up, 15 um down). The balance is set by the gate drive instead. The NAND pull-down is weak (1 um stacked), which delays the up boost switch, and the NOR pull-up is strong (12 um stacked). The first boosted pair is now 2.3 fC out of balance at tt, and no boosted pair in the bench exceeds 11.2 fC at any corner, for 128 uA pulses.
