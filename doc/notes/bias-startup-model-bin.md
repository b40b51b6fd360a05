# Bias start-up pull-up model bin

The first start-up pull-up was a pfet_01v8 of W = 0.42 um and L = 20 um, chosen to draw well under 1 uA while the
multiplier runs. At the ss corner (125 C) ngspice stopped with a fatal BSIM4 parameter check (Pclm not positive) in
the bin that this geometry selects, so no figure of that corner could be made.

The pull-up is now W = 0.42 um, L = 8 um. It draws about 1.1 uA and simulates at tt, ss, ff, ss_cold and ff_hot. If you lengthen it again, run the ss header first.
