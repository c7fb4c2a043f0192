* shared bridge and gate models of the behavioural blocks
.model beh_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model beh_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15 t_rise=50e-12 t_fall=50e-12)
.model beh_dff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12)
.model beh_and d_and(rise_delay=20e-12 fall_delay=20e-12)
.model beh_inv d_inverter(rise_delay=20e-12 fall_delay=20e-12)
.model beh_delay d_buffer(rise_delay=150e-12 fall_delay=150e-12)
.model beh_high d_pullup
