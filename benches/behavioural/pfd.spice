* pfd stand-in
.subckt pfd vdd vss ref fb hold up upb dn dnb late
aadc [ref fb hold] [ref_d fb_d hold_d] bh_adc
aone one bh_one
azero zero bh_zero
aup one ref_d zero clear_up up_d upb_d bh_dff
adn one fb_d zero clear_dn dn_d dnb_d bh_dff

* Reset through a 300 ps delay
aboth [up_d dn_d] both bh_and
adelay both both_late dly
.model dly d_buffer(rise_delay=300p fall_delay=50p)
aclrup [both_late hold_d] clear_up bh_or
aclrdn [both_late hold_d] clear_dn bh_or

adac [up_d upb_d dn_d dnb_d zero] [up upb dn dnb late] bh_dac
.ends
