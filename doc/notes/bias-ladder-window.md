# Bias ladder window for the ring

vlow and vhigh first sat 11 and 17 units above vss on the 30-unit ladder, 0.66 to 1.02 V at 1.8 V and 0.627 to
0.969 V at 1.71 V. That window is narrower than the 0.6 to 1.1 V the ring's bands were laid out for. With the
current-fed ring, its pair 6-7 overlapped by only 6.1 % at ss and 12.4 % at ff_hot inside it
(`ring_sweep.py ss --taps 11 14 17` and `ring_sweep.py ff_hot --taps 11 14 17`, schematic netlists).

vlow and vhigh now sit 10 and 18 units above vss, 0.6 and 1.08 V at 1.8 V, and the same cell overlaps by 15.7 % at
ss and 22.4 % at ff_hot (`ring_sweep.py ss` and `ring_sweep.py ff_hot`). vmid stays 14 units above vss. The sweep's
frequency centre of the bands is 0.834 V at tt against vmid at 0.840 V, and 0.785 to 0.804 V at the 1.71 V corners
against 0.798 V. Vt stays 7 units above vss, so iref does not change. The window still fits the pump's compliance
of 0.55 to 1.15 V at 1.71 V, since vhigh is 1.026 V there.
