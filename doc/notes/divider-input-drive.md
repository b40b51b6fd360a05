# Divider input drive in the bench

The divider bench drove `in` from a sky130_fd_sc_hd__clkinv_8 fed with 60 ps edges. In the product, `in` is div_in of the clock buffer, an inverter of 2.4 um and 1.0 um that carries about 13 um of gate in divider_control and its wire. The kit inverter is several times stronger, so the bench gave the divider faster edges than it will see in the product.

The bench now drives `in` from the clock buffer cell on the driver supply, with its input fed like the ring output (0.15 V to vdd - 0.15 V through 2 kohm, 150 ps edges). The edges at `in` then take 66 ps to 133 ps from 20 % to 80 % over the five corners. With this drive the divider counts every N from 12 to 20 exactly at 1.1 times the fastest ring frequency at each corner, so no cell was changed. The runs were `python3 benches/blocks/divider_sweep.py CORNER --frequencies F` with F = 1.77 (tt), 1.42 (ss), 2.27 (ff), 1.49 (ss_cold) and 1.85 (ff_hot), on the schematic netlists. With the kit inverter the same sweep also gave 9 of 9 at tt and ss.

Above the target, the first fault at most corners is again a hold that closes the clock gate one period late, as in the note on the hold gate, while every period still counts N. At ff_hot and 2.31 GHz with N = 12 the hold did not stop the chain and one period counted 13 (`--ratios 12 --frequencies 1.0,2.04,2.31`). At ss_cold and 1.64 GHz (`--ratios 20 --frequencies 1.0,1.64,1.86`), N = 20 still counted 20 every period, but the first divided edge after sync came 7.28 ns after ref. The margin of the restart at ss_cold is therefore under 10 % above the 1.49 GHz target. The divider's own restart delay with this drive is at most 0.453 ns at ss_cold (`--restart 4`), against 0.42 ns with the kit inverter.
