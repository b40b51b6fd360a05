# Charge pump code linearity at iref / 8

With one code at iref / 8 the UP currents stay within 1.2 % (tt), 1.0 % (ss) and 1.9 % (ff) of code times
iref / 8 over codes 8 to 31, but the DN currents reach 2.26 %, 2.28 % and 2.8 %, against the 2 % target. The DN
error falls steadily with the code (at tt +2.26 % at code 8, +0.86 % at code 16 and -0.21 % at code 28, at ss
+0.77 % down to -1.77 %), so it is not a gain error that a ratio could take out.

The DN current is a copy of pbias made by MPcopy into the nbias diode. MPcopy drains into nbias (0.75 V at code
17, tt) while the pbias diode drains into pbias, which falls from 1.15 V at code 8 to 0.95 V at code 31 at tt, so
at low codes the copy works at a much larger source-drain voltage than the diode and delivers more. The gap closes
as the code rises, which gives the slope. The negative error at high codes at ss is probably the DN source working
at a lower drain voltage than its diode once nbias rises toward out = 0.85 V, which was not checked.

A diode-connected lvt pmos between MPcopy and nbias, to bring MPcopy's drain up to the level of pbias, was tried
at tt, ss and ff (prototype netlists, runs of 21:00 UTC). It made the DN error worse, 4.3 % to 7.7 %, because the
diode's own drop moves with the code and over-corrected. The miss stays open. A cascode that holds MPcopy's drain
at pbias is the likely fix, and it must keep MPcopy in saturation at ss and 1.71 V.

The block figures give the code error from `benches/blocks/charge_pump.sp` at every corner.
