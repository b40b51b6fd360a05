# Charge pump gate-line kicks

Near lock the pump delivered only 0.60 to 0.81 of its static current times its lead, and boosted pairs 0.73 to
0.86. Two things moved the sources' gate lines during every pulse. Each dump parked the released source node on
the mirror's own gate line (pbias or nbias), so every source-node step coupled straight onto a line held by about
1.8 pF. And every turn-on drew the switched source's channel charge through its gate line, which happens wherever
the released node is parked: about 0.1 pC for a 36 um by 3 um source.

Decoupling alone would need at least 25 times the switched sources' Cox W L on each line, about 23 pF for the UP
source, which is more MIM than the loop filter's C1. The pump keeps its source-switched legs and fixes both causes
instead.

- Every released source node is parked on a line of its own, pdump for the pmos legs and ndump for the nmos legs,
  never on a mirror gate line.
- Every leg (UP, DN, boost UP, boost DN) has a dummy of the same size on the same gate line, driven by the
  complementary detector output through a copy of the leg's own gates. When a leg turns on its dummy turns off,
  so the channel charge that the leg draws from the line is returned by the dummy at the same edge.

The dummies' currents hold the park lines. The UP dummies feed the ndump diode and the DN dummies sink the pdump
diode, so parking costs no current of its own, and a 2 pF MIM capacitor on each park line rides through the
pulses in which its dummies are off. The boost dummies run only while boost is high, so they cost nothing in lock.

The first try of this arrangement at tt, code 17 (a prototype netlist of the same devices in the extended pump
bench, run at 20:26 UTC with trap and 10 ps steps), delivered 100.5 % (UP) and 110.4 % (DN) near lock, with pbias
moving 4.6 mV and nbias 15.8 mV during a pulse. The notes Charge pump park lines, Charge pump down dummy turn-off
and Charge pump bench integration give the remaining steps, and the charge_pump section of the block figures gives
the result at every corner.
