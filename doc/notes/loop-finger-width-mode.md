# Pump current 1.56 times high in the loop bench

The first loop bench run with the transistor charge pump measured 49.8 uA at trim 16, where the pump's own
testbench gave 32.1 uA. ngspice read `W` of every multi-finger kit device as the width of one finger, because the
loop bench started ngspice without the kit's compatibility mode, so each output leg with `nf = 3` was three times
too wide.

The loop bench now writes a `.spiceinit` with `set ngbehavior=hsa` into every run folder, and
`benches/blocks/.spiceinit` does the same for the block testbenches. With it the pump gives 31.7 uA from the bias
cell's iref in the loop bench.
