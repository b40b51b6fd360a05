# Model against transistors on the boosted acquisition

The loop bench compares the phase error of the transistor loop at N = 20 with `soncorepll.model.acquisition`,
built from the figures that the bench measures at the same corner, and the limit on step_error_pct is 20 %. In
the bench runs of 02:53 UTC (`python3 benches/loop.py --corner CORNER`, schematic netlists) the model missed by
71.2 % (tt), 84.5 % (ss) and 67.9 % (ff).

## Cause

The bench closes the loop at 155 ns, 135 ns after its supply ramp, and the pump's bias lines have not started by
then. A copy of the bench's closed-loop deck, continued from its saved state at 152 ns with the pump current and
the bias lines probed, gave these values at tt on the reference edges after the close.

| Edge after the close | pbias (V) | nbias (V) | pbias_boost (V) | nbias_boost (V) | Net pump charge (fC) | Phase error (ps) |
|---|---|---|---|---|---|---|
| 0 | 1.289 | 0.019 | 1.736 | 0.046 | 7.8 | 2830 |
| 1 | 1.194 | 0.053 | 1.736 | 0.153 | 32.6 | 4283 |
| 2 | 1.132 | 0.133 | 1.737 | 0.396 | 69.6 | 5604 |
| 3 | 1.096 | 0.253 | 1.681 | 0.699 | 84.6 | 6691 |
| 4 | 1.077 | 0.395 | 1.291 | 0.755 | 261.1 | 7564 |
| 5 | 1.067 | 0.544 | 1.103 | 0.763 | 490.1 | 7528 |

The charge is taken over each period from 1 ns before its reference edge. The settled values at tt are 1.032 V
(pbias), 0.767 V (nbias), 1.052 V (pbias_boost) and 0.790 V (nbias_boost). In the late-close runs described
below, every line stayed within 10 mV of its settled value from 302 ns (tt), 374 ns (ss) and 256 ns (ff) on.
Until then the pump delivers only a few percent of its charge, so the transistor error grows for four cycles
while the model corrects it at once. The preset also held vctrl at 0.825 V, 12 mV below the settled vmid tap. In
the product the pump is never pulsed this early, because pll_ctrl holds 64 reference cycles in its bias state and
then calibrates before it closes the loop.

To see the loop with a settled pump, you can run the bench's closed-loop deck (`loop_deck` in `benches/loop.py`)
with T_RELEASE, T_CLOSE and T_FIRST moved 400 ns later and everything else unchanged, continued from the same
saved state. The netlists were the schematic snapshots of the 02:53 runs, and the reference shift of those runs
was kept (0, -1.705 and -0.061 ns at tt, ss and ff). The first compared errors were then 2214 ps (tt), 1735 ps
(ss) and 1171 ps (ff). These late-close runs took 8.6, 7.7 and 8.7 minutes of CPU for 906 ns each at the
20 ps step.

## Model changes

Two effects remained once the pump was settled, and each is now an input of the model.

* The ring in the loop runs faster than the bench's ring curve at the same vctrl, because the bottom plates of the
  switched-off band capacitors creep (see the note on ring band plate drift). `acquisition` takes this as
  ring_scale, the ring's frequency over the curve's at the same vctrl. In the late-close runs it was 1.0187 (tt),
  1.0305 (ss) and 1.0109 (ff), counted on clk_out over the 59 ns before the first compared edge.
* A pump pulse delivers less charge than its static current times its width. The corner file can give the
  fraction for each leg under `pump.delivered` (keys up, dn, boost_up, boost_dn), and the loop multiplies the
  pulse current by it. A boosted fraction applies to the normal and boost legs together, as the pump's block
  bench measures it. A fraction that the file does not give is 1.

The fractions used here come from the charge pump figures of the block documentation (schematic netlists). The
boosted values are the means of the ranges for pairs with UP or DN leading, and the normal values are the charge of
one 400 ps pulse over the current times 400 ps.

| Corner | up | dn | boost_up | boost_dn |
|---|---|---|---|---|
| tt | 0.737 | 0.757 | 0.826 | 0.787 |
| ss | 0.747 | 0.746 | 0.790 | 0.732 |
| ff | 0.731 | 0.762 | 0.856 | 0.825 |

## Attempts

Every figure is step_error_pct over every compared cycle, computed offline with `soncorepll.model.acquisition`
from the stored transistor traces, with vctrl0 and the first error taken from the same trace as the bench takes
them.

| Attempt | Transistor run | tt (%) | ss (%) | ff (%) |
|---|---|---|---|---|
| Model unchanged | bench, 02:53 UTC | 71.2 | 84.5 | 67.9 |
| Delivered charge | bench, 02:53 UTC | 62.6 | 76.4 | 58.9 |
| Model unchanged | late close | 5.3 | 62.1 | 15.0 |
| Measured ring_scale | late close | 23.1 | 40.5 | 16.0 |
| Delivered charge | late close | 20.6 | 49.7 | 28.8 |
| ring_scale and delivered charge | late close | 9.5 | 17.4 | 7.0 |

The model with both inputs meets the limit at every corner, but only on the late-close runs. It cannot follow the
bench's present sequence, and it should not try, because that start-up never happens in the product. The unchanged
model met the limit at tt and ff only because its slower ring and its stronger pump cancelled.

## What the bench needs

For the comparison to hold, `benches/loop.py` must do the following:

1. Close the loop only after the pump's bias has settled, by moving T_RELEASE, T_CLOSE and T_FIRST together.
   Moving them 400 ns later, to a close at 555 ns, left at least 180 ns of margin at every corner.
2. Count the ring on clk_out while vctrl is held before the close, and pass ring_scale, that frequency over the
   band curve's at the mean vctrl of the same window, to `acquisition`.
3. Give the pump's delivered fractions in the corner, under `pump.delivered`, from a pulsed run of the pump at the
   trim in use (boosted pairs with UP and DN leading by 0.5 to 4 ns, and single 400 ps pulses).
