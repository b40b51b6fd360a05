# Charge pump park level when hot

At ff_hot (fast devices, 125 C, 1.71 V) the pump fails. At code 17 it delivers 109.6 % (UP) and 113.8 % (DN) near
lock, a locked cycle nets +2.02 fC, and the static figures are off too: UP against DN 11.3 %, code error 8.9 %,
leakage at out 11.8 nA (`benches/blocks/charge_pump.sp`, run started at 21:35 UTC). The other four corners hold
their near-lock delivery within 95 to 105 %.

A short run of the near-lock cycles at ff_hot on the same netlist (21:45 UTC) put pdump at 1.227 V against pbias
at 1.161 V, and ndump at 0.675 V against nbias at 0.717 V. Each park line sits on the wrong side of its gate line
by 40 to 66 mV, so every parked lvt pmos source has 66 mV of forward gate drive and every parked nmos source 42 mV.
At 125 C on fast devices that is enough for the parked legs and dummies to conduct, both into out and between the
park lines. The park diodes are the same size as the bias diodes but carry the dummies' currents less the charge
that every release dumps on them, so their level follows that average charge, which is largest when hot and fast.

Halving both park diodes (pmos 18 um, nmos 6 um) moves each park line 40 to 47 mV to the safe side of its gate line
(pdump 1.121 V, ndump 0.763 V). In the same short run this brought ff_hot to 103.9 % (UP) and 108.1 % (DN) near
lock and +0.56 fC net, so it helps but does not close the miss, and it was not run at the other corners. The
sheet still has the full-size park diodes. The next step is to hold each park line a fixed margin below (pmos) or
above (nmos) its gate line, by a smaller park diode or a replica offset, and to rerun every corner.
