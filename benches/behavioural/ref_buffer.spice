* ref_buffer stand-in
.subckt ref_buffer vdd vss ref_in ref_pfd ref_clk
aadc [ref_in] [ref_d] bh_adc
adac [ref_d ref_d] [ref_pfd ref_clk] bh_dac
cin ref_in vss 10f
.ends
