# Charge pump down dummy turn-off

With the dummies in place pbias moved by 4.6 mV during a near-lock pulse at tt, code 17, but nbias by 15.8 mV,
7.5 % of the nmos sources' 210 mV overdrive (prototype netlist, run of 20:26 UTC). Both switches of a pair change at the same edge, but a leg that turns off
only finishes when its park device has pulled the source node up to ndump, after the NOR that drives the park
has seen the switch gate fall. The nmos park passes a high level and its NOR has a stacked pmos pull-up, so the
dummy returned its channel charge about 100 ps after the leg had drawn it, and nbias dipped in between.

The NOR pull-ups went from 1.68 um to 8.4 um and the DN park devices from 2.5 um to 6 um (the boost DN parks from
1.26 um to 3.78 um), which brought nbias to about 10 mV peak to peak in short runs of 20:55 UTC. Slowing or speeding the DN switch gate
(pull-up of 1 um, 1.5 um or 3 um instead of 2 um) made it worse (15 mV), so the timing was left. The rest is held
by capacitance: nbias has 3.5 pF (42 um square) and nbias_boost 4.6 pF (48 um square) instead of 1.8 pF. The
DN-side lines therefore carry more MIM than the pmos lines. nbias_boost later moved by 2.58 % of its sources'
overdrive at ff and code 12 in the full pump bench, against 2.5 %, and grew to 50 um square (5.0 pF), which brings
that move to 2.38 % (`charge_pump.sp` at ff, run of 01:52 UTC on 23 December).
