* clock_buffer stand-in for the settling run
* The ring stand-in's output is its excess frequency, which passes to the divider, so clk_out is held low.
.subckt clock_buffer vdd vss in out_enable enable clk_out div_in
bdivider div_in vss v = v(in)
bspine clk_out vss v = 0
cin in vss 5f
.ends
