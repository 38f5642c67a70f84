* Behavioural stand-in for div2
.subckt div2 clk q vdd vss
vsense_dd vdd vdd_int 0
.model div2_in adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model div2_t d_tff clk_delay=80p set_delay=80p reset_delay=80p
.model div2_out dac_bridge out_low=0 out_high=1 t_rise=30p t_fall=30p
bclk_diff clk_diff 0 v=v(clk)-v(vdd_int)/2
ain [clk_diff] [dclk] div2_in
atff one dclk zero zero dq dqb div2_t
.model div2_one d_pullup
.model div2_zero d_pulldown
apu one div2_one
apd zero div2_zero
aout [dq] [xq] div2_out
bq q_i 0 v=v(vdd_int)*v(xq)
rq q_i q 100
.ends div2
