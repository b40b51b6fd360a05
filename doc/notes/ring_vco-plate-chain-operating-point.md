# Singular start of the ring's plate chains

The loop bench stopped at ff on the operating point of its open run with `singular matrix: check node
xcore.xvco.net55`, a node inside one of the resistor chains that hold the ring's off band plates at mid-supply.
ngspice went on to find the operating point by true gmin stepping, and the run was otherwise sound, but the bench
treated every singular-matrix warning as a failed run.

## Cause

At ngspice's zero starting guess both the band switch and the plate's pmos conduct nothing, so a plate and its
chain of res_xhigh_po have no DC path for the first Newton step. The warning appeared at ff only, in the open run's
deck, and not in the blocks bench's ring runs, which start from other levels.

## Fix

The benches accept a singular-matrix warning only when gmin or source stepping completes within the next few lines
of the log (`simulate.singular_recovered`), and fail on one that no stepping resolves. Every other failure marker
is unchanged. `tests/test_blocks_bench.py` holds a resolved and an unresolved log.
