# Divider input drive in the bench

The divider bench drove `in` from a sky130_fd_sc_hd__clkinv_8 fed with 60 ps edges. In the product, `in` is div_in of the clock buffer, an inverter of 2.4 um and 1.0 um that carries about 13 um of gate in divider_control and its wire. The kit inverter is several times stronger, so the bench gave the divider faster edges than it will see, and the counts at the highest frequencies were not shown with the product's drive.

The bench now drives `in` from the clock buffer cell itself, on the driver supply, with its input fed like the ring output (0.15 V to vdd - 0.15 V through 2 kohm with 150 ps edges). With this drive the edges at `in` take 84 ps to 133 ps from 20 % to 80 % over the five corners. The divider counts every N from 12 to 20 exactly at 1.1 times the ring's fastest frequency at every corner (`python3 benches/blocks/divider_sweep.py CORNER --frequencies F` with F = 1.77 at tt, 1.42 at ss, 2.27 at ff, 1.49 at ss_cold and 1.85 at ff_hot, schematic netlists), so no cell was changed. With the old kit inverter the same sweep also counted 9 of 9 at tt (1.77 GHz) and ss (1.42 GHz).
