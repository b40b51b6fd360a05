# Charge pump boost droop

In the boosted lock runs of `benches/loop.py` the pump delivered about 110 uA times the net pulse width while UP led, but only about 30 uA while DN led. At ss vctrl even rose from 0.797 to 0.817 V over cycles in which DN led by 0.1 to 3.6 ns. The block bench missed it because it fired only aligned 400 ps pairs.

The cause was the bias of the boost legs. Their 3 um long sources (108 um lvt PMOS, 36 um NMOS) took their gates from pbias and nbias through pass switches, so the one-Icp diodes also carried the boost legs. Every pulse moves the channel charge of a source from the supply into its bias line, through the dump at turn-off, and the gate draws charge from the line at turn-on. A scratch deck that drove the pump from the PFD cell into the loop filter cell at tt, with DN leading by 2 ns every cycle, showed 136 fC a cycle pulled out of nbias through the boost DN dump and 120 fC pushed into pbias through the boost UP dump. The normal dumps moved only 45 to 48 fC. Within eight cycles nbias fell from 0.80 to 0.74 V and pbias rose by 36 mV, so each pair delivered -95 fC instead of -256 fC. With UP leading by 2 ns the pair delivered +148 fC.

The boost lines now have their own diodes at 3 Icp, switched on by boost. nbias_boost is fed by a 3 Icp copy of pbias and pbias_boost by a 3 Icp copy of nbias_boost. The boost sources, their diodes and the copy that takes its gate from nbias_boost are 1 um long at the same W/L, which cuts the channel charge of the sources by nine. The pass switches are gone. The boost dumps still return to pbias and nbias, because a dump to the boost line leaves an idle boost source at zero gate drive with boost low, and that leaked 161 nA at ff_hot. With the switch and dump changes of the hot-fast balance note as well, the same scratch deck gives -191 fC for a 2 ns DN lead and +185 fC for a 2 ns UP lead after eight cycles. Most of the remaining shortfall from 256 fC is the droop of the normal lines, because the strong dumps return more charge to them (nbias falls by 26 mV and pbias rises by 20 mV). The block bench compares each unequal boosted pair with the boosted current times its lead, and gets 0.73 to 0.86 over the five corners.

The shorter boost sources raise the boosted UP and DN mismatch over out to 4.5 to 6 %, which has no target. Note that the boost lines take longer to start than the old pass switches did, because nbias_boost must settle before its copy can pull pbias_boost down from the rail. The block bench leaves two empty cycles after boost rises, and the first boosted UP pulse, 41 ns after boost, still gives only 6.7 to 34 fC against 37 to 45 fC for the DN pulse after it. Only at ff has it settled (48.8 fC).
