# Loop closed before the pump's bias settled

The loop bench closed the loop at 155 ns, 135 ns after its supply ramp. The pump's bias lines (pbias, nbias,
pbias_boost) were still coming up then, so for four cycles the pump delivered a few percent of its charge and the
model missed by 67.9 to 84.5 % (see the note "Model against transistors on the boosted acquisition").

## Fix

The preset release, sync, restart, close and first compared edge now come 400 ns later, with the close at 555 ns.
The bench also gives the model the two inputs that it takes for the settled loop, both measured in the same bench
run:

* ring_scale, the rate of clk_out between 485 and 545 ns, while preset_mid holds vctrl, over the band curve's rate
  at the mean vctrl of that window.
* The delivered fraction of each pump leg under `pump.delivered`, from a pulsed run of a normal and a boosted pump
  at the trim in use (single 400 ps pulses, and boosted pairs with UP and DN leading by 1 ns and 2 ns).

The stretch before the close runs at 20 ps. A run of its first 480 ns at a 100 ps largest step, continued at 20 ps,
took 162.6 s of CPU time against 192.3 s at tt and moved the restart's own first error from 2132 ps to 2863 ps,
because the ring's phase at the restart decides where its first divided edge falls within one VCO period. The
coarse step was dropped for that reason. The extra 400 ns raised the CPU time of the start run by 155 s (tt), 158 s (ss) and
214 s (ff), and the pulsed pump run takes 13 to 16 s.

## Results

The runs were `python3 benches/loop.py --corner CORNER --dir DIR` with schematic netlists, started together at
04:30 UTC with other simulations on the machine (load average up to 7.5 on 8 cores).

| Figure | tt | ss | ff |
|---|---|---|---|
| Delivered fraction up, dn | 0.696, 0.783 | 0.703, 0.771 | 0.711, 0.764 |
| Delivered fraction boost_up, boost_dn | 0.855, 0.816 | 0.830, 0.800 | 0.874, 0.816 |
| Held ring rate, vctrl, ring_scale | 939.8 MHz, 0.837 V, 1.0188 | 1072.9 MHz, 0.795 V, 1.0306 | 987.4 MHz, 0.878 V, 1.0109 |
| Restart's own first error, first error used | 2132 ps, 2133 ps | -86 ps, -1999 ps | 1057 ps, 2001 ps |
| Compared cycles run | 60 | 104 | 48 |
| Locked, worst error, drift | yes, 23.5 ps, 11.1 ps | yes, 121.7 ps, 12.0 ps | yes, 20.5 ps, 12.2 ps |
| Static phase error | -20.7 ps | -114.8 ps | -15.6 ps |
| TIE peak to peak | 12.0 ps | 13.3 ps | 12.3 ps |
| Spur, schematic | -63.7 dBc | -67.0 dBc | -65.0 dBc |
| Power | 2.88 mW | 2.43 mW | 3.30 mW |
| step_error_pct | 11.4 | none (11.6 from cycle 1) | 6.7 |
| CPU time of the lock run, of the whole bench | 14.4 min, 16.5 min | 20.8 min, 22.5 min | 15.0 min, 17.0 min |

At ss the restart's own first error was -86 ps, so the reference was moved to make it -1999 ps. The bench then
stopped with "model_errors holds a non-finite value" and printed no step_error_pct, because
`soncorepll.model.acquisition` gives NaN for cycle 0 when the first error is negative. Its divided edge for that
cycle falls before the close, and the model emits divided edges only from the close on. Computed offline from the
stored run (`loop.txt` and `corner.json` of the ss run folder) over cycles 1 to 103, the model missed by 11.6 %.
The model must emit the divided edge that precedes the close before the bench can judge a negative first error.

The whole bench still takes more than the 15 minutes of CPU time that a corner should need. Because the ss run
stopped before it printed bench_cpu_min, its whole-bench figure is the CPU time that `/usr/bin/time` gave for the
command.
