# Loop filter impedance fit

The first bench fitted R1 from the real part of the impedance at 10 kHz. It read 14.49 kohm for a 14.0 kohm resistor,
because the 1 Gohm bias resistor at vctrl adds about 430 ohm to the real part at that frequency. At 125 C the
subthreshold conductance of the off lvt gates added more, and R1 read 17.6 kohm at vctrl = 0.6 V at ss.

The bench now fits R1, C1 and C2 from the admittance at 1 MHz and 100 MHz, where a shunt of 100 nS changes R1 by
under 0.1 %. R1 reads 13.998 kohm at tt against 14.000 kohm for the resistor alone, and moves by under 0.002 % over the three
vctrl levels at every corner.
