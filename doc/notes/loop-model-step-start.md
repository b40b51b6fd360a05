# Model start before the reference step

The loop bench first ran the model twice from the step's own edge, once from the unstepped run's error there and
once from the stepped run's, and compared the difference of the two with the difference of the transistor runs.
When an error was negative (the divided edge before the reference edge), `Loop` kept that divided edge but never
pumped the DN pulse that it started, because the pulse lies before the model's close. On the straight test corner
(`tests/cases/corner_straight.json`, band 5, trim 16) a 100 ps step from -14 ps gave a difference of 85.7 ps at the
next edge, and the same step from -100 ps gave 100.0 ps, since the unstepped run lost a whole cycle's correction.
At ss the settled offset is near -100 ps, so the figure would have judged that lost pulse.

## Fix

Both model runs now start from the unstepped run's first compared error, one period before the step and with the
same state, so they lose the same pulse and the difference keeps none of it. The step is made in one run by
scaling the ring's rate (`Loop.ring_scale`) over the period before the third edge by 1 + shift / 20 ns, which moves
every later divided edge against the reference by the step. From starts of -14, -100 and +20 ps the difference now
agrees within 0.3 ps and the plate move is 0.427 mV (`python3 -m pytest tests/test_loop_bench.py -k model_step`).

The model itself would be simpler to call with a reference step of its own, for example
`acquisition(..., reference_step=(edge, seconds))`, and with the charge of a DN pulse that starts before the close.
