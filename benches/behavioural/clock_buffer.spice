* clock_buffer stand-in
.subckt clock_buffer vdd vss in out_enable enable clk_out div_in
aadc [in out_enable enable] [in_d out_enable_d enable_d] bh_adc
agate [in_d out_enable_d enable_d] gated bh_and
adac [gated in_d] [clk_out div_in] bh_dac
cin in vss 5f
.ends
