# Leaf schematics without wires

Every leaf sheet in `xschem/` placed its devices on a grid and joined them only by net labels at each pin, with no
wires. The netlists were right, and every bench ran on them, but no sheet could be read as a circuit: charge_pump
placed its MOSFETs on a 500-unit grid, and a reviewer had to trace each net by its name.

## Fix

Each sheet is redrawn with its devices placed by function (signal from left to right, pmos above nmos, each stage
between its own supply wires, mirrors and matched pairs side by side) and joined by wires. Net labels stay only
on the ports, the supplies, and control or bias lines that reach devices far apart. An internal net keeps a name
tag where a bench refers to it by name (`plate` in loop_filter, `ring1` and `ring_supply` in ring_vco, the
power-up nodes of the clock buffer's flops, `tap` and `ladder_30` in bias), so that `.ic` and probe lines still
find it. The other internal nets take the names that xschem gives them.

No device, size or connection changed. Each new netlist was compared with the one before in netgen
(`netgen -batch lvs` with the kit's setup file), which reported that the circuits match uniquely. netgen treats
the kit's devices as black boxes and compares no sizes, so every device line was also compared by name, with its
model, value and every parameter, and all were equal. Each `.subckt` line, which sets the port order that the
benches use, is the same as before.

Two oddities of the old sheets show more plainly now, and both are kept as they were. The four control inverters
of loop_filter have their pmos drain on vdd and source on the output, which makes no difference for these nf = 1
devices. In bias every pmos has its drain on the upper node, so in the nf = 2 and nf = 20 devices the smaller
diffusion sits on vdd rather than on the internal node.
