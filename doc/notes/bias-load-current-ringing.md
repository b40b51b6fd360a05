# Bias bench load-current ringing

The first bias bench took the final iref of each start-up case from the last time point, with trap and no limit on
the time step. The current through the 0 V meter into the load diode rang from step to step by up to 4 % while every
node voltage was steady, which gave a false start time of 0.29 us on the enable pulse at ss_cold.

The transient now limits the step to 5 ns and takes each final value as the mean over the last microsecond. The
enable start at ss_cold is 0.10 us.
