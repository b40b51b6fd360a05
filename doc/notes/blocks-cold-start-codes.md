# Codes that only the logic's cold start picks

With vmid at 13.5 ladder units, the blocks bench at tt stopped in its cold starts with "corner tt has no pump
figure at trim code 19 (simulated codes: 15, 16, 17)" (`signoff sim signoff/soncorepll.toml blocks --corner tt`,
01:52 UTC on 23 December).

## Cause

The bench simulated the pump only at the codes that `calibrate` picks from the curves, where each count is the
floor of the ring's frequency times the window. The logic counts divided edges in a window whose phase the ring
sets, so its count can be one higher. For N = 20 at tt band 5 counts 28.9 and band 6 34.2 at vmid: the curves give
28 and 34 and keep band 6, while the logic's cold start counted 29 and 35, a tie, and kept the slower band 5 with
trim 19. The same happens for N = 12 and 17 at tt, for five N at ss (most of them one trim code apart) and for
N = 18 at ff; with vmid at 14 units there were three such N at ss and one at tt, all but one a trim code apart.
The bandwidth rows therefore described the curves' calibration and not always the one that the logic makes.

## Fix

The bench now runs each cold start once on a stand-in pump, up to the period in which boost first rises, and
reads the band and trim that the logic set (`cold_start_codes` in `benches/blocks.py`; the loop is held open
until then, so the pump does not bear on them). It simulates the pump, static and near lock, at those codes as
well, and puts the bandwidth and phase margin of each loop that the logic sets, where it differs, into the same
rows. The hold row takes, at each extreme, both the band that the curves pick and the band that the logic's cold
start sets. In the tt run of 02:34 UTC the three loops that only the cold start sets gave 1.922 to 1.997 MHz and
61.46 deg, and the hold margin 47.9 mV.
