* boost refresh as the sequencer times it, counted from clk while arm is high
arefin [clk arm] [d_refresh_clk d_refresh_arm] refresh_in
.model refresh_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
arefresh [d_refresh_clk d_refresh_arm] [d_recharge d_share] refresh_timer
.model refresh_timer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/refresh.vvp"] delay=100p
arefout [d_recharge d_share] [recharge share] refresh_out
.model refresh_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=300p t_fall=300p
