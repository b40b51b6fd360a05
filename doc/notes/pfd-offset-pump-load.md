# PFD offset into the pump's inputs

`signoff sim signoff/pfd.toml pfd` gives 18.5 ps (tt), 11.6 ps (ss) and 23.2 ps (ff) (runs at 09:13 to 09:15 UTC
on 23 December), against 0.32, 0.10 and 0.62 ps in an earlier run on the same PFD. The row (120 ps) is met and the
15 ps stretch goal is missed at tt and ff.

The cause is the load. Since the pump got its antiphase dummies, dn and dnb each drive 23.3 um of gate, most of it
the 8.4 um and 12 um pmos of the dump and dummy NOR gates, while up and upb drive 6.2 um, and the PFD drives all
four from the same 1.68 um and 0.84 um inverters. DN rises 54 ps later than UP and its 10 to 90 % edge takes 215 ps
against 109 ps (ss loop, see Static phase error at ss), so the half-swing widths differ.

Two fixes were tried in the loop at ss and both made the loop's static phase error worse (-93.7 and -78.7 ps
against -55.8 ps): larger dn drivers, and matching gate loads on up and upb. No fix is adopted. The next step is a
pump whose dn and dnb inputs see one small gate each, with the NOR gates driven from a local buffer, rerun in the
pfd, pump and loop benches together. The row stands in `signoff/pending` as pfd_offset_stretch.
