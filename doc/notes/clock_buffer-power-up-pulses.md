# Clock buffer pulses at power-up

The two retiming flops and the gate latch had no reset. A power-up that left them at 1 opened the gate as soon as the ring started, and clk_out carried whole pulses until the low out_enable had passed both flops. The bench counted 2 pulses before out_enable rose at ff and 1 at ss_cold. With both flops and the latch started at 1 (`.ic` on their nodes), the old cell gave 2 pulses at ff.

A reset while out_enable is low cannot be used, because it would close the gate at any output phase on every N write and loss of lock. The cell now has an enable input, the same enable that starts the ring. While it is low, the forward inverter of each master and of the gate latch becomes a nand with enable and that of each slave a nor with its inverse, so both flops and the latch hold 0 whatever the clock does. Enable rises before the ring runs, and the sequencer drops out_enable a reference cycle before enable, so the reset never cuts a running clock. The stacked devices were doubled to keep the edge timing.

With the flops and the latch started at 1, the bench now counts 0 pulses before out_enable rises at tt, ss, ff, ss_cold and ff_hot, and the narrowest pulse over the enable sweep is 50.0 % of the period or more at every corner. The figures come from `ngspice -b clock_buffer.sp` in a copy of benches/blocks with the corner's header, on the schematic netlist.
