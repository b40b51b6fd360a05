* divider stand-in for the settling run
* The input is the ring's excess frequency over divider_n x f_ref, in MHz. The divided clock's excess phase is
* its integral from the restart, and the first divided edge comes at divider_restart, the restart edge that the
* transistor divider gave in the open run.
* A run that continues another counts its time from run_start.
.subckt divider vdd vss in n4 n3 n2 n1 n0 sync ref out
bphase vss phase i = {1e-3 / divider_n} * v(in) * (time + {run_start} > {divider_restart} ? 1 : 0)
cphase phase vss 1n
rphase phase vss 1e15
bout out vss v = {vdd / 2} * (1 + tanh(60 * sin(2 * pi * ({f_ref} * (time + {run_start} - {divider_restart}) + v(phase)))))
+ * (time + {run_start} > {divider_restart} - 5n ? 1 : 0)
.ends
