* soncorepll analog core

.subckt soncorepll_core vdd vss ref_in clk_out ref_clk div_clk late
+ n4 n3 n2 n1 n0 band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ boost preset_low preset_mid preset_high hold sync out_enable enable

* Reference path
xref vdd vss ref_in ref_pfd ref_clk ref_buffer
xpfd vdd vss ref_pfd div_clk hold up upb dn dnb late pfd

* Pump and filter
xpump vdd vss iref up upb dn dnb trim4 trim3 trim2 trim1 trim0 boost enable vctrl charge_pump
xfilter vdd vss vctrl boost preset_low preset_mid preset_high vlow vmid vhigh loop_filter

* Oscillator and clock tree
xvco vdd vss vctrl ibias band2 band1 band0 enable vco_out ring_vco
xclock vdd vss vco_out out_enable enable clk_out div_in clock_buffer
xdivider vdd vss div_in n4 n3 n2 n1 n0 sync ref_clk div_clk divider

* Bias and preset taps
xbias vdd vss enable ibias iref vlow vmid vhigh bias

* Wire estimates between blocks, about 0.1 fF/um of met2
cw_ref_pfd ref_pfd vss 5f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_vctrl vctrl vss 10f
cw_vco_out vco_out vss 3f
cw_div_in div_in vss 5f
cw_div_clk div_clk vss 15f
cw_iref iref vss 10f
cw_ibias ibias vss 10f
cw_vlow vlow vss 10f
cw_vmid vmid vss 10f
cw_vhigh vhigh vss 10f
.ends
