# Charge pump near-lock UP delivery at ss, code 24

At ss (slow devices, 125 C, 1.71 V) and code 24 the UP legs delivered 105.005 % of their static current times the
lead near lock, just over the 105 % limit (runs of 01:52 and 02:35 UTC on 23 December). Codes 17 and 12 gave
104.0 % and 103.2 %.

The near-lock figure divides the extra charge of a longer lead by the static UP current at out = 0.85 V, so it
moves with the charge of the pulses and with the static current.

No separate attempt was made. The changes for the other misses, the cascode on the DN copy and the standing feed
with half-size park diodes (see Charge pump park level when hot), bring the figure down. The full bench on the
sheet's netlist (`ngspice -b charge_pump.sp`, ss run started at 08:16 UTC on 23 December) gives 102.8 %, 102.1 %
and 103.3 % at codes 17, 12 and 24, with the DN side at 99.7 %, 99.6 % and 100.2 %. The static UP current at code
24 rises by only 0.3 % (23.60 to 23.68 uA), so most of the change is in the pulse charge, which follows the new
park levels. The cause was not separated further. The miss is closed.
