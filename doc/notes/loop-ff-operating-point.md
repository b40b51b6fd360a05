# Whole-loop operating point fails at ff

The loop bench first started from an operating point of the whole loop with the presets applied. At tt this
converged only through gmin stepping, and at ff (-40 C, 1.89 V) dynamic gmin stepping, true gmin stepping and
source stepping all failed, after which ngspice ran for over 20 minutes on a 150 ns open-loop run without
finishing. The ring, the TSPC divider and the PFD flops give the solver several metastable and dynamic nodes.

The loop bench now starts from a 20 ns supply ramp with `uic`, with vctrl and C1's top plate set to the vmid tap
that the bench's own pump run measured and one ring node at 0 V. The bias starts on the ramp, the divider runs
for about 80 ns before sync rises, and the sequence (release of the preset, restart, close) moves 40 ns later. The
open-loop run at ff then took 114 s.
