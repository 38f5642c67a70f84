* Behavioural stand-in for presc45 from XSPICE primitives
.subckt presc45 clk_p clk_n mode_p mode_n q_p q_n ibias vcc vss
vsense_cc vcc vcc_int 0
vbias ibias vss 0.6
.model presc45_dff d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p
.model presc45_and d_and rise_delay=5p fall_delay=5p
.model presc45_or d_or rise_delay=5p fall_delay=5p
.model presc45_nor d_nor rise_delay=5p fall_delay=5p
.model presc45_inv d_inverter rise_delay=1p fall_delay=1p
.model presc45_low d_pulldown
.model presc45_adc adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model presc45_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
alow presc45_zero presc45_low
bclk_diff clk_diff 0 v=v(clk_p)-v(clk_n)
aclk_adc [clk_diff] [clk] presc45_adc
bmode_diff mode_diff 0 v=v(mode_p)-v(mode_n)
amode_adc [mode_diff] [mode] presc45_adc
aand3 [q3 mode] q3m presc45_and
anor1 [q2 q3m] d1 presc45_nor
af1 d1 clk presc45_zero presc45_zero q1 f1_nq presc45_dff
af2 q1 clk presc45_zero presc45_zero q2 f2_nq presc45_dff
af3 q2 clk presc45_zero presc45_zero q3 f3_nq presc45_dff
aq_dac [q2] [q_x] presc45_dac
bq_p q_pi 0 v=v(vcc_int)-0.3+0.3*v(q_x)
bq_n q_ni 0 v=v(vcc_int)-0.3*v(q_x)
rq_p q_pi q_p 50
rq_n q_ni q_n 50
.ends presc45
