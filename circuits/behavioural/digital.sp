* behavioural models: shared bridges and flops
.model bhv_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-13 fall_delay=1e-13)
.model bhv_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=10e-12 t_fall=10e-12)
.model bhv_dff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)
.model bhv_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model bhv_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model bhv_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model bhv_late d_buffer(rise_delay=100e-12 fall_delay=100e-12)
.model bhv_sr d_srlatch(sr_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
