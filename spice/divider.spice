* Divider chain

.subckt divider vdd vss in n4 n3 n2 n1 n0 sync ref out

* Control
Xcontrol vdd vss in ref sync n4 n3 n2 n1 n0 mod0 p3 p2 p1 p0 ext2 clk0 out divider_control

* Cells, input end first
Xcell0 vdd vss clk0 p0 mod1 vss out0 mod0 div23_cell
Xcell1 vdd vss out0 p1 mod2 vss out1 mod1 div23_cell
Xcell2 vdd vss out1 p2 mod3 ext2 out2 mod2 div23_cell
Xcell3 vdd vss out2 p3 vss vdd out3 mod3 div23_cell

* Wire loads
Cclk0 clk0 vss 3f $ wire estimate, 15 um
Cout0 out0 vss 3f $ wire estimate, 15 um
Cout1 out1 vss 3f $ wire estimate, 15 um
Cout2 out2 vss 3f $ wire estimate, 15 um
Cmod0 mod0 vss 9f $ wire estimate, 45 um to the control
Cmod1 mod1 vss 3f $ wire estimate, 15 um
Cmod2 mod2 vss 3f $ wire estimate, 15 um
Cmod3 mod3 vss 3f $ wire estimate, 15 um
Cext2 ext2 vss 6f $ wire estimate, 30 um
Cp0 p0 vss 3f $ wire estimate, 15 um
Cp1 p1 vss 4f $ wire estimate, 20 um
Cp2 p2 vss 6f $ wire estimate, 30 um
Cp3 p3 vss 9f $ wire estimate, 45 um
Cin in vss 6f $ wire estimate, 30 um to cell 0's clock gate

.ends
