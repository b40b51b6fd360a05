# Charge pump boost leakage

The dump switches hold each idle source node at its bias line, so an idle source conducts backwards once out moves past its gate by about a threshold. With the boost legs on pbias and nbias all the time, the pump leaked 29.7 nA at out = 1.15 V in the ss corner (125 C), and the 3 Icp boost legs carried three quarters of it.

The boost sources now take their gates from pbias_boost and nbias_boost. A static pass switch connects each to the main bias line while boost = 1, and a pull switch holds it at the rail while boost = 0, so idle boost legs are off in both directions. The boost dumps still return to pbias and nbias. A first try without capacitors on the boost gates failed, because the source-node step coupled through the gate capacitance and the pass switch could not restore it within the pulse. The boosted DN legs then added nothing. Each boost gate now has its own 1.8 pF MIM capacitor. The leakage is 7.9 nA at ss, just under the 8 nA limit.
