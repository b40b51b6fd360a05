# Charge pump bench integration

The extended pump bench first ran with trap and 10 ps steps, as the loop bench's pulse deck does. Its near-lock
DN figure read 111.9 % at tt, while the same netlist, rerun to 282 ns and integrated over the same cycles, gave
97 % to 100 % depending on the run. Trap rings on the switching edges (the meter current alternated by about
3 uA from step to step after each pulse), and a cycle's integrated charge moved by 0.3 fC with the step sequence.

Rerun on one prototype netlist at tt, code 17, to 282 ns (runs of 20:40 UTC), three ways of integrating gave these
near-lock fractions:

| Method and largest step | UP | DN | CPU time to 282 ns |
| --- | --- | --- | --- |
| gear, 10 ps | 97.2 % | 100.2 % | 54 s |
| gear, 5 ps | 99.6 % | 100.1 % | 92 s |
| trap, 2 ps | 100.4 % | 100.0 % | 252 s |

The bench and the pump offset deck now use gear with 5 ps steps, which agrees with trap at 2 ps within 1 % in a
third of its time.
