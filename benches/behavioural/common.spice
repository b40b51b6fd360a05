* Behavioural stand-ins, shared models

.model bh_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model bh_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p input_load=1f)
.model bh_inv d_inverter(rise_delay=5p fall_delay=5p input_load=1f)
.model bh_buf d_buffer(rise_delay=5p fall_delay=5p input_load=1f)
.model bh_and d_and(rise_delay=5p fall_delay=5p input_load=1f)
.model bh_or d_or(rise_delay=5p fall_delay=5p input_load=1f)
.model bh_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=20p fall_delay=20p)
.model bh_one d_pullup(load=1f)
.model bh_zero d_pulldown(load=1f)
