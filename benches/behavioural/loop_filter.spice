* loop_filter stand-in
.subckt loop_filter vdd vss vctrl boost preset_low preset_mid preset_high vlow vmid vhigh
r1 vctrl c1top 14k
c1 c1top vss 22.8p
c2 vctrl vss 1.52p
sboost vctrl r1b_end boost vss bh_switch
r1b r1b_end c1top 14k
slow1 vctrl vlow preset_low vss bh_switch
slow2 c1top vlow preset_low vss bh_switch
smid1 vctrl vmid preset_mid vss bh_switch
smid2 c1top vmid preset_mid vss bh_switch
shigh1 vctrl vhigh preset_high vss bh_switch
shigh2 c1top vhigh preset_high vss bh_switch
.model bh_switch sw(vt={vdd/2} vh=0.1 ron=100 roff=1e12)
.ends
