# Clock buffer finger binning

The first cut drew the output inverter with nf = 2 and nf = 4. At ff (1.89 V, −40 °C) ngspice stopped before the transient with "u0 at current temperature is not positive" on the 6 µm nmos.

The kit's continuous models pick a bin from the total width W, while the model equations use the width of one finger, W/nf. A 6 µm device with nf = 2 takes the 5 to 7 µm bin with 3 µm fingers, outside that bin's range, and the extrapolated mobility turns negative in the cold fast corner.

Every device in the cell now uses nf = 1, and the output stage was resized to 7.5 µm and 19 µm. The bench runs at tt, ss and ff without model errors. Before you split a wide device into fingers, check that W/nf stays inside the bin chosen by W, or draw separate nf = 1 devices.
