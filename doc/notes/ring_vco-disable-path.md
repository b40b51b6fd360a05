# Ring oscillator current while disabled

When the stages first shared ring_supply, enable low still drew 97 uA at tt, of which 20 uA is the bench's ibias
stand-in that M11 sinks. The pmos that held ring2 at vdd charged ring_supply backwards through the second stage's
pmos, and the first stage then drove ring1 against its minimum holder, which left ring1 at 0.16 V. With separate
top nodes that path did not exist. The self-biased output inverter also sat at its own threshold while the ring
was stopped and drew its crossover current.

Only ring1 and ring3 are now held, both low. The second stage's pmos can then reach ring_supply only from the
decaying reservoir, and ring2 rests near the level where ring_supply stops discharging. The ring still starts
from an asymmetric state, because ring3 is low while ring2 is not. The output inverter has an nmos footer on
enable and a minimum pmos that holds its output high, so the nand after it keeps out low. Enable low now draws
only the stand-in's 20 uA.

Both figures come from `ring_vco.sp` with enable falling again at 60 ns and the supply current averaged from 120
to 150 ns, band 4 at vctrl = 0.85 V.
