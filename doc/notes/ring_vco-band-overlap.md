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

## Current-fed ring

The current-fed ring of the supply fix sets its band span by R1 against R2, and the window by the bias ladder. The
attempts below are the worst pair, always 6-7, from `ring_sweep.py` on the schematic netlists.

| Attempt | tt | ss | ff_hot |
| --- | --- | --- | --- |
| R1 = 43 kohm, 13.5 fF units, window 10 to 18 ladder units | 21.1 % | 11.3 % | not run |
| R1 = 48 kohm, 12.5 fF units, window 11 to 17 units (`--taps 11 14 17`) | not run | 6.1 % | 12.4 % |
| R1 = 48 kohm, 12.5 fF units, window 10 to 18 units | 26.0 % | 15.7 % | 22.4 % |

The larger R1 widens every band, and the smaller unit shortens the band step, which together raise the ss figure
above the 12 % that keeps the calibration from needing its retry. The last row is the cell as it stands, and its
figures at all five corners are in the ring_vco section of the block figures. The slowest band at ff_hot and ff
then rises to 556 and 558 MHz, under the 600 MHz limit.
