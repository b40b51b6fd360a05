# Ring oscillator band overlap

A binary MIM bank gives f proportional to 1/(C0 + k Cu), so the fastest pair of bands is the furthest apart.
With bands of about +-13 % the pair 6-7 overlapped by only 4.9 % and the pair 5-6 by 8.1 %, while the slow
pairs overlapped by 17 % to 20 %.

The unit capacitor was reduced from 2.4 um to 2.2 um square, and the control gain was raised so each band
covers about +-17 %. The worst pair (6-7) now overlaps by about 20 % at tt, and the typical range still spans
about 440 MHz to 1.48 GHz. The ring gain near 1 GHz is therefore about 650 MHz/V rather than 600 MHz/V, which
the pump trim absorbs.
