# Charge pump boosted offset

In boost the normal legs and the boost legs (4 Icp in all) fire together, and an aligned boosted pair leaves a
net charge in the filter. In the runs below it is -8.1 to -10.3 fC at tt and -9.5 to -12.0 fC at ss, growing with
the trim code. This charge is an offset of the boosted loop, not a part of its gain.

## Seen

The pulse runs of the blocks bench divided each boosted lead's raw charge by the boosted current times the lead,
so the aligned pair's charge read as a gain split between the signs. In the tt run started at 17:01 UTC on
23 December the four codes gave boost_up 91.6 to 91.9 % and boost_dn 106.5 %, and the design review reported
boost_up 0.891 and boost_dn 1.095 at ss, which put pump_boost_min_pct at 88.9 % against the 90 % target. The
model got no boosted offset at all.

## Fix

The boosted pump now runs in a deck of its own (`boosted_schedule` and `boosted_fractions` in
`benches/pump_pulses.py`). boost rises on the pump and the filter together, through a kit buffer, one reference
period before the first pair. The pairs then follow every 20 ns:

| Pair | Leading leg | Lead |
| --- | --- | --- |
| 1, the first after boost rises | UP | 2 ns |
| 2 | aligned | 0 |
| 3 | DN | 2 ns |
| 4 | UP | 2 ns |

The charge of pair 2 is returned as boost_offset_c (coulombs, positive into the filter). Each led pair's charge
less that of pair 2, over the boosted static current at vmid times the lead, is its delivered fraction, and
boost_up and boost_dn are the least fraction of each sign. pump_boost_min_pct is the least of the two. The deck
runs at a largest step of 20 ps, which kept every boosted fraction within 0.1 point of a 10 ps run at tt, code 16.

The corner files carry boost_offset_c in every delivered entry that has boost legs, and `Corner.from_dict` fails
on a missing, non-finite or out-of-range value (more than 1 pC either way, which catches a figure in fC). An
entry may also hold up and dn alone, as the normal deck gives them, and such a code refuses a boosted pulse.
The time-domain model (`Loop` in `soncorepll/model_loop.py`) puts the offset onto vctrl each time the detector
resets a pair with boost high, which is once a reference cycle while the loop is closed. With hold high, or in
the period in which hold falls, no pair is reset and no offset is added. In boost the loop must then return the
offset every cycle, so it settles with a phase error of about -boost_offset_c over the boosted current (about
+60 ps at tt).

## Result

| Corner | Run start (UTC, 23 December) | bench_cpu_min | boost_up | boost_dn | Offset | pump_boost_min_pct |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 17:47 | 11.05 | 97.0 % | 97.9 % | -8.07 to -10.30 fC | 97.01 |
| ss | 17:53 | 11.21 | 96.8 % | 97.8 to 97.9 % | -9.52 to -11.97 fC | 96.79 |
| ff | 18:00 | 16.47 | 97.0 to 97.4 % | 97.7 to 98.3 % | -6.34 to -8.68 fC | 97.00 |

The 90 % target is met at every corner. The first UP pair after boost rises is the weakest pair at every code:
at tt it delivers 97.0 %, where the same lead two pairs later delivers 99.8 %.

`make corners` (started 18:17 UTC on 23 December, bench_cpu_min 10.41, 12.50 and 19.02 at tt, ss and ff) wrote
the offsets into the corner files. `make table` then moved one table entry by one count (KG bin 6 from 3906 to
3905), and the logic bench on those files (started 18:42 UTC) gave failures = 0, false_locks = 0 and
reset_unknowns = 0.
