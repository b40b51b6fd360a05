* divider stand-in, ratio from the divider_n parameter
.subckt divider vdd vss in n4 n3 n2 n1 n0 sync ref out
aadc [in sync ref] [in_d sync_d ref_d] bh_adc
azero zero bh_zero
ainv sync_d run_next bh_inv
arun run_next ref_d zero zero run runb bh_dff
agate [in_d run] gated bh_and
acount gated out_d counter
.model counter d_fdiv(div_factor={divider_n} high_cycles={int(divider_n/2)} i_count=0 rise_delay=30p fall_delay=30p)
adac [out_d] [out] bh_dac
.ends
