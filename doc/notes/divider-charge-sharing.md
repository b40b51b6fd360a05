# Divider charge sharing in the TSPC first stage

The first cut of div23_cell put the clocked pmos of each TSPC first stage at the supply, above the logic pmos. While the clock was high, a logic input that turned its pmos on connected the precharged node between the two devices to the first-stage output. The output rose to about 1.0 V, the second stage discharged and mod_out fell one input period early, so the end-of-cycle pulse never reached cell 0.

The clocked pmos now sits next to the first-stage output in every TSPC stage of div23_cell and divider_control, with the logic network above it. The same order is used in the clock gate's latch, where the effect would have let a runt clock pulse through.
