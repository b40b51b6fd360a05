# Divider hold at power-up

The first bench raised sync at time zero. The operating point left the sync flop set and mod_out of cell 0 high, so the clock gate stopped the chain at once in whatever state the operating point gave, with cell 1's clock high. After sync fell, no divided edge came within the measured window.

The hold only lands on the end of a cycle if the chain has been counting normally when the hold takes effect. The bench now lets the chain run freely for at least one and a half divided periods before sync rises. In the product, the logic must keep sync low for at least 31 input periods of a running input clock before it raises sync, which the calibration counts already do.
