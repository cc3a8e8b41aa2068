* shared XSPICE models of the scaffold
.model sc_adc adc_bridge(in_low=0.35 in_high=0.35)
.model sc_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.model sc_ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model sc_xor d_xor(rise_delay=5p fall_delay=5p)
.model sc_and d_and(rise_delay=5p fall_delay=5p)
.model sc_or d_or(rise_delay=5p fall_delay=5p)
.model sc_inv d_inverter(rise_delay=5p fall_delay=5p)
