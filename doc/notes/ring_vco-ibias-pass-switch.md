# Ring oscillator ibias pass switch

ibias first entered the cell through an NMOS pass switch gated by enable. The diode stack behind it needs about
1.26 V at tt and 1.34 V at ss_cold, so the switch, with its gate at vdd and its body at vss, could not pass
20 uA. The bench's ideal ibias source drove the pin to about 9 V to force the current through, and part of it
leaked to the substrate, so the fixed part of the starving current was low (band 0 at 0.5 V ran 194 MHz
instead of 241 MHz at ss_cold). The real bias cell would have saturated instead and delivered less current.

The switch is gone. ibias drives the stack directly, and while enable is low a minimum NMOS pulls the pin to
vss and sinks whatever the bias cell still delivers. The pin now sits at 1.26 V at tt (1.24 V at ff, 1.34 V at
ss_cold), so the bias cell's output needs about 0.37 V of headroom at 1.71 V.
