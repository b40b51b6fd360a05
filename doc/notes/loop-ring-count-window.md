# Band search count too short at ss

The loop bench's ring runs counted 20 divided periods between the 10th and 30th rising edges within 70 ns. At
ss the slowest band runs at about 350 MHz at vmid, so the 30th edge never came, the measure failed and the bench
stopped. The runs now last 80 ns and count 10 periods between the 5th and 15th edges, which holds down to about
200 MHz.
