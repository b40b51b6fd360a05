# Ring oscillator band overlap

A binary MIM bank gives f proportional to 1/(C0 + k Cu), so the fastest pair of bands is the furthest apart.
With bands of about +-13 % the pair 6-7 overlapped by only 4.9 % at tt.

The control part of the starving current was made larger against the fixed part (R2 = 5.3 kohm against
R1 = 37 kohm), and the unit capacitor was set to 2.2 um square. Each band now tunes by about +-20 % at tt, and
the worst pair (6-7) overlaps by 22.7 % at tt with a gain of 657 MHz/V near 1 GHz.

This is not yet enough at the slow and hot corners. The ring saturates at high vctrl there, and the pair 6-7
overlaps by only 6.3 % at ss and 6.2 % at ff_hot (ff, 125 C, 1.71 V), against 10 %. A larger R1, which
lowers the fixed part and widens every band, is the next step, and it must be checked against the ff limit on
the slowest frequency (602 MHz at ff_hot already).
