# Hold across temperature at ss, upper end of a band

The blocks bench's hold row missed at ss by 12.7 mV once every band that a calibration at either extreme picks was
simulated at both extremes (runs of 22:15 UTC). A calibration at -40 C and 1.89 V keeps N = 17 in band 5, and at
125 C and 1.71 V band 5 needs 1.035 V for 850 MHz, above vhigh. At tt and ff the least margin is 22.4 and 22.3 mV.

## Cause

At -40 C band 5 reaches 850 MHz only near 0.98 V, high in the band, and the search keeps it because its count at
vmid is nearer 32 than its faster neighbour's. At the upper end of the vctrl window the ring slows by about 3 % from
-40 to 125 C, against 0.6 % at mid-window, so the lock voltage climbs past vhigh. The earlier margin of 0.3 mV
came from a scaled estimate of band 5 at the extremes, which hid the miss.

## Fix

Not made yet. A ring whose drift over temperature is as flat at the window's ends as at its centre, or a search
that keeps the target nearer the band's centre, would each hold this case. The row stands in `signoff/pending`.
