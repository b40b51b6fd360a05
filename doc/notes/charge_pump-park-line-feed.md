# Charge pump park lines

Each release dumps the source node's charge, about C times 0.7 V, onto its park line, and the dummy that turns on
at the same edge does not take it back, so a park line must sink (pdump) or source (ndump) several microamps on
average and still hold its level within a pulse. Four feeds were tried at tt, code 17, on prototype netlists in
the extended pump bench, run between 20:26 and 20:46 UTC.

| Park line feed | Result |
| --- | --- |
| Dummy currents only, no capacitor | ndump fell to 0.07 V while the UP dummies were off during a boosted UP lead, so the parked DN sources conducted and pulled about 35 uA from out for 1 ns after the pulse |
| Quarter-size diodes fed by a quarter of Icp, 0.5 pF | The average dumped charge exceeded the feed. pdump sat at 1.33 to 1.49 V, 0.3 to 0.44 V above pbias, the parked UP sources conducted, and near-lock UP delivery read 135 % |
| Diodes fed by a full Icp copy, 1 pF | Worked (99 % and 100 % near lock after the bench fix below), but the static power rose to 308 uW at code 16, over the 0.3 mW budget |
| Dummy currents, 2 pF on each line | Worked at 234 uW, and was kept |

These runs used trap with 10 ps steps (see Charge pump bench integration), so only differences of more than a
few percent are meaningful in them.
