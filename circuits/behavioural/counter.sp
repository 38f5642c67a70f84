* Behavioural stand-in for counter from XSPICE primitives
.subckt counter clk load m s0 s1 s2 mode last last_five vdd vss
vsense_dd vdd vdd_int 0
.model counter_dff d_dff clk_delay=80p set_delay=80p reset_delay=80p rise_delay=1p fall_delay=1p
.model counter_and d_and rise_delay=5p fall_delay=5p
.model counter_or d_or rise_delay=5p fall_delay=5p
.model counter_nor d_nor rise_delay=5p fall_delay=5p
.model counter_inv d_inverter rise_delay=1p fall_delay=1p
.model counter_low d_pulldown
.model counter_adc adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model counter_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
alow counter_zero counter_low
bdclk_diff dclk_diff 0 v=v(clk)-v(vdd_int)/2
adclk_adc [dclk_diff] [dclk] counter_adc
bdload_diff dload_diff 0 v=v(load)-v(vdd_int)/2
adload_adc [dload_diff] [dload] counter_adc
bdm_diff dm_diff 0 v=v(m)-v(vdd_int)/2
adm_adc [dm_diff] [dm] counter_adc
bds0_diff ds0_diff 0 v=v(s0)-v(vdd_int)/2
ads0_adc [ds0_diff] [ds0] counter_adc
bds1_diff ds1_diff 0 v=v(s1)-v(vdd_int)/2
ads1_adc [ds1_diff] [ds1] counter_adc
bds2_diff ds2_diff 0 v=v(s2)-v(vdd_int)/2
ads2_adc [ds2_diff] [ds2] counter_adc
ainvm dm nm counter_inv
ainvload dload nload counter_inv
awrap3 [c3 nm] w3 counter_and
aor_w [c4 w3] wrap counter_or
awrapn [wrap nload] d1 counter_and
aadv2a [c1 nload] adv2 counter_and
aor_2 [adv2 dload] d2 counter_or
aadv3 [c2 nload] d3 counter_and
aadv4a [c3 dm] c3m counter_and
aadv4 [c3m nload] d4 counter_and
ac1f d1 dclk counter_zero counter_zero c1 c1f_nq counter_dff
ac2f d2 dclk counter_zero counter_zero c2 c2f_nq counter_dff
ac3f d3 dclk counter_zero counter_zero c3 c3f_nq counter_dff
ac4f d4 dclk counter_zero counter_zero c4 c4f_nq counter_dff
age1 [ds0 ds1 ds2] ge1 counter_or
age2 [ds1 ds2] ge2 counter_or
as10 [ds1 ds0] s10 counter_and
age3 [ds2 s10] ge3 counter_or
am1 [c1 ge1] m1 counter_and
am2 [c2 ge2] m2 counter_and
am3 [c3 ge3] m3 counter_and
am4 [c4 ds2] m4 counter_and
aor_m [m1 m2 m3 m4] dmode counter_or
al4 [c3 dm] l4 counter_and
al3 [c2 nm] l3 counter_and
aor_l [l4 l3] dlast counter_or
ains2 ds2 ns2 counter_inv
ains1 ds1 ns1 counter_inv
ains0 ds0 ns0 counter_inv
af3 [nm ds1 ds0 ns2] f3 counter_and
af4 [dm ds2 ns1 ns0] f4 counter_and
aor_f [f3 f4] dfive counter_or
amode_dac [dmode] [mode_x] counter_dac
bmode mode_i 0 v=v(vdd_int)*v(mode_x)
rmode mode_i mode 100
alast_dac [dlast] [last_x] counter_dac
blast last_i 0 v=v(vdd_int)*v(last_x)
rlast last_i last 100
afive_dac [dfive] [five_x] counter_dac
bfive five_i 0 v=v(vdd_int)*v(five_x)
rfive five_i last_five 100
.ends counter
