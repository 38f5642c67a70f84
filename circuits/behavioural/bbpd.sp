* Behavioural stand-in for bbpd from XSPICE primitives
.subckt bbpd a b ref clk_ctl early vdd vss
vsense_dd vdd vdd_int 0
.model bbpd_dff d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p
.model bbpd_and d_and rise_delay=5p fall_delay=5p
.model bbpd_or d_or rise_delay=5p fall_delay=5p
.model bbpd_nor d_nor rise_delay=5p fall_delay=5p
.model bbpd_inv d_inverter rise_delay=1p fall_delay=1p
.model bbpd_low d_pulldown
.model bbpd_adc adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model bbpd_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
alow bbpd_zero bbpd_low
bda_diff da_diff 0 v=v(a)-v(vdd_int)/2
ada_adc [da_diff] [da] bbpd_adc
bdb_diff db_diff 0 v=v(b)-v(vdd_int)/2
adb_adc [db_diff] [db] bbpd_adc
bdref_diff dref_diff 0 v=v(ref)-v(vdd_int)/2
adref_adc [dref_diff] [dref] bbpd_adc
bdclk_ctl_diff dclk_ctl_diff 0 v=v(clk_ctl)-v(vdd_int)/2
adclk_ctl_adc [dclk_ctl_diff] [dclk_ctl] bbpd_adc
aarb db da bbpd_zero bbpd_zero dec ndec bbpd_dff
ahold [dref dclk_ctl] hold bbpd_nor
ahf ndec hold bbpd_zero bbpd_zero dearly hf_nq bbpd_dff
aearly_dac [dearly] [early_x] bbpd_dac
bearly early_i 0 v=v(vdd_int)*v(early_x)
rearly early_i early 100
.ends bbpd
