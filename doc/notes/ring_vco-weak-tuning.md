# Ring oscillator tuning range

With ibias carrying most of the starving current and a 25 kohm degeneration resistor, a band tuned by only
about 5 % over the 0.6 V to 1.1 V window. The starving current moved by 13 %, and the lightly starved ring
turns a current change into less than half that frequency change. Shortening the inverters to 0.15 um made it
worse, because the wide starving devices then dump their drain charge into the output on every edge and set the
edge rate themselves.

The inverters stay at 0.3 um, and the vctrl follower now carries most of the current (R2 = 5.3 kohm against
R1 = 37 kohm for the fixed part). The current then more than doubles over the window and each band tunes by
about +-20 % at tt.
