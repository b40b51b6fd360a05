# PFD late flag at ss and -40 C

At ss, -40 C and 1.71 V late stayed low for a 2 ns lag (benches/blocks/pfd.sp), and a sweep of the lag in 100 ps steps set it only from 2.2 ns. The resistor was not the cause. res_high_po rises with temperature, so the RC product of the line was 2.99 ns at ss_cold against 3.26 ns at ss. The delay came from the squaring inverter after the ramp, which switched 0.65 ns after the ramp crossed mid-rail at ss_cold and 0.04 ns after it at ff_hot. In the cold slow corner both thresholds are high against 1.71 V, so the inverter trips only once the falling ramp is far below mid-rail. The MIM capacitor added its own spread, 88.6 fF at ff against 117 fF at ss, on top of the resistor's.

The squaring inverter now uses low-threshold devices (pfet_01v8_lvt 1.0 um and nfet_01v8_lvt 0.5 um, both 0.35 um long), and the capacitor is the gate of an nmos 4 um by 3.2 um, whose capacitance moves by about 1 % over the corners. The resistor is 24.5 um long to centre the threshold. The bench now sweeps the lag from 1.1 ns to 1.9 ns on both sides, and late first sets between 1.3 ns (ff_hot) and 1.7 ns (ss_cold, fb ahead). It stays low for 1 ns at every corner.

The figures come from `ngspice -b pfd.sp` in a copy of benches/blocks with the corner's header, on the schematic netlist.
