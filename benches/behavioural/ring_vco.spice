* ring_vco stand-in
.subckt ring_vco vdd vss vctrl ibias band2 band1 band0 enable out
rbias ibias vss 30k

* Band index plus vctrl selects a point of one table
* Bands step by 1.174 from 540 MHz at 0.85 V, each with a gain of 0.6 of its centre per volt
.param th={vdd/2}
bctl sel vss v = 10*(u(v(band2)-th)*4 + u(v(band1)-th)*2 + u(v(band0)-th)) + v(vctrl)
aosc sel osc_d vco_table
.model vco_table d_osc(cntl_array=[0 2 10 12 20 22 30 32 40 42 50 52 60 62 70 72]
+ freq_array=[264.6e6 912.6e6 310.6e6 1071e6 364.7e6 1258e6 428.1e6 1477e6 502.6e6 1734e6 590.1e6 2035e6 692.8e6 2389e6 813.3e6 2805e6]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
adac [osc_d] [out] bh_dac
.ends
