# Charge pump code linearity with the bias cell's iref

With an ideal 10 uA iref every corner kept codes 8 to 31 within 2 % of code times 2 uA. The block bench now takes iref from the bias cell, which gives 7.83 uA at ss, and judges each code against code times iref / 5. At ss the worst code is then 2.32 % off. The UP currents stay within 1.13 % at every code. The DN current is the outlier, with 12.82 uA at code 8 against 12.53 uA.

The cause is not found yet. The DN current is a copy of pbias made by MPcopy into the nbias diode, so its error adds to that of the UP legs, and the error grows at the lower current of the ss corner. The figures come from `benches/blocks/charge_pump.sp` at ss on the schematic netlists. The miss stays open.
