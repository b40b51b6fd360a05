* bias stand-in
.subckt bias vdd vss enable ibias iref vlow vmid vhigh
rl0 vdd vhigh 4.2k
rl1 vhigh vmid 1.2k
rl2 vmid vlow 1.2k
rl3 vlow vss 3.9k
biref vdd iref i = 10u/1.8 * v(vdd) * u(v(enable)-0.9)
bibias vdd ibias i = 20u * u(v(enable)-0.9)
.ends
