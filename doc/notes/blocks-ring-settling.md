# Ring curve settling in the blocks bench

The first form of the blocks bench stepped vctrl through a staircase of 20 ns steps, one transient a band. The
ring's starving mirrors settle with a time constant of about 10 ns at 0.5 V, where their current is small, so the
low points had not settled at the end of their steps. At tt, band 7 read 984.7 MHz at 0.6 V when the staircase came
down in 20 ns steps and 948.2 MHz when it went up in 18 ns steps, against 969.3 MHz settled, and band 0 read 349.0
MHz at 0.5 V against 341.0 MHz.

Each point now runs its own short transient from the operating point at its vctrl, with the ring kicked off its
balanced state by an initial condition on one stage. The bias cell and the mirrors start settled. An operating
point costs about 2 s of CPU, less than the 50 ns steps that the staircase would need at low vctrl.

The current-fed ring holds its stages' supply on 1.62 pF, and that node still moves after the kick. At ss, band 3
rose from 365 MHz to 401 MHz over the first 15 ns at 0.5 V, and a count from 7 ns on failed the bench's 1 % drift
check. The count now starts at 15 ns and lasts about five periods at the slowest point of a band. The drift check
compares the mean frequency of the two halves of the count, because single periods scatter by up to 1 % at 2 GHz
with 25 ps steps. A kick by a current pulse from the balanced state settles from above and ends about 0.4 % lower
after 40 ns (band 3 at tt and 0.9 V, 758.5 MHz against 761.8 MHz), so the curves carry about that much uncertainty.

The runs were `python3 benches/blocks.py --corner CORNER` on the schematic netlists, in the staircase form and in
the present form, and single decks of band 3 with either kick.
