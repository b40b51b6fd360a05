# Charge pump bias headroom

The first cut used regular-threshold PMOS sources, 16 um wide and 1 um long. At tt their diode needed 1.28 V of gate drive for 32 uA, so pbias sat at 0.54 V and fell to 0.41 V at code 31. The trim DAC cascodes below pbias went into triode, and a diode level shifter in the DN copy leg pushed the copy PMOS into triode as well. Code 16 gave 29.9 uA up and 25.9 uA down instead of 32 uA.

The PMOS sources, their diode and the copy device are now pfet_01v8_lvt, which needs about 0.72 V of gate drive at tt. The level shifter is gone, so the copy PMOS drains straight into the NMOS diode. A series enable switch at iref was removed too, because it raised the iref pin above 1 V. The enable now pulls the mirror gates to vss instead. Code 16 now gives 32.2 uA up and 32.3 uA down at ss.
