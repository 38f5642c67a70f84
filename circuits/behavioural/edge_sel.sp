* Behavioural stand-in for edge_sel from XSPICE primitives
.subckt edge_sel last_p last_n q_p q_n ck_p ck_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ arm_p arm_n inj_p inj_n sel_p sel_n e1_p e1_n e2_p e2_n ibias vcc vss
vsense_cc vcc vcc_int 0
vbias ibias vss 0.6
.model edge_sel_dff d_dff clk_delay=35p set_delay=35p reset_delay=35p rise_delay=1p fall_delay=1p
.model edge_sel_and d_and rise_delay=5p fall_delay=5p
.model edge_sel_or d_or rise_delay=5p fall_delay=5p
.model edge_sel_nor d_nor rise_delay=5p fall_delay=5p
.model edge_sel_inv d_inverter rise_delay=1p fall_delay=1p
.model edge_sel_low d_pulldown
.model edge_sel_adc adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model edge_sel_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
alow edge_sel_zero edge_sel_low
blast_diff last_diff 0 v=v(last_p)-v(last_n)
alast_adc [last_diff] [last] edge_sel_adc
bq_diff q_diff 0 v=v(q_p)-v(q_n)
aq_adc [q_diff] [q] edge_sel_adc
bck_diff ck_diff 0 v=v(ck_p)-v(ck_n)
ack_adc [ck_diff] [ck] edge_sel_adc
bph3_diff ph3_diff 0 v=v(ph3_p)-v(ph3_n)
aph3_adc [ph3_diff] [ph3] edge_sel_adc
barm_diff arm_diff 0 v=v(arm_p)-v(arm_n)
aarm_adc [arm_diff] [arm] edge_sel_adc
binj_diff inj_diff 0 v=v(inj_p)-v(inj_n)
ainj_adc [inj_diff] [inj] edge_sel_adc
rph1 ph1_p ph1_n 1meg
rph2 ph2_p ph2_n 1meg
aff last q edge_sel_zero edge_sel_zero final ff_nq edge_sel_dff
* The cell has no five-cycle input, so the modulus flag is held low. The stand-in serves the
* operating point, where every flop is at rest and the flag is low anyway.
afv edge_sel_zero q edge_sel_zero edge_sel_zero fiv fv_nq edge_sel_dff
ag1 final ck edge_sel_zero edge_sel_zero g1 g1_nq edge_sel_dff
ag2 g1 ck edge_sel_zero edge_sel_zero g2 g2_nq edge_sel_dff
ag3 g2 ck edge_sel_zero edge_sel_zero g3 g3_nq edge_sel_dff
ag4 g3 ck edge_sel_zero edge_sel_zero g4 g4_nq edge_sel_dff
ag5 g4 ck edge_sel_zero edge_sel_zero g5 g5_nq edge_sel_dff
ag6 g5 ck edge_sel_zero edge_sel_zero g6 g6_nq edge_sel_dff
ainvf fiv nfiv edge_sel_inv
arnm1a [fiv g4] rnm1_a edge_sel_and
arnm1b [nfiv g3] rnm1_b edge_sel_and
arnm1o [rnm1_a rnm1_b] rnm1 edge_sel_or
arna [fiv g5] rn_a edge_sel_and
arnb [nfiv g4] rn_b edge_sel_and
arno [rn_a rn_b] rn edge_sel_or
arnp1a [fiv g6] rnp1_a edge_sel_and
arnp1b [nfiv g5] rnp1_b edge_sel_and
arnp1o [rnp1_a rnp1_b] rnp1 edge_sel_or
ainvph ph3 nph3 edge_sel_inv
asa rnm1 nph3 edge_sel_zero edge_sel_zero sela sa_nq edge_sel_dff
asb rnm1 ph3 edge_sel_zero edge_sel_zero selb sb_nq edge_sel_dff
ainvsb selb nselb edge_sel_inv
.model edge_sel_sel d_and rise_delay=45p fall_delay=45p
asel [sela nselb inj] dsel edge_sel_sel
ainva arm narm edge_sel_inv
ade1a [arm rnm1] de1_a edge_sel_and
ade1b [narm rn] de1_b edge_sel_and
ade1o [de1_a de1_b] de1 edge_sel_or
ade2a [arm rn] de2_a edge_sel_and
ade2b [narm rnp1] de2_b edge_sel_and
ade2o [de2_a de2_b] de2 edge_sel_or
asel_dac [dsel] [sel_x] edge_sel_dac
bsel_p sel_pi 0 v=v(vcc_int)-0.3+0.3*v(sel_x)-0.9
bsel_n sel_ni 0 v=v(vcc_int)-0.3*v(sel_x)-0.9
rsel_p sel_pi sel_p 50
rsel_n sel_ni sel_n 50
ae1_dac [de1] [e1_x] edge_sel_dac
be1_p e1_pi 0 v=v(vcc_int)-0.3+0.3*v(e1_x)
be1_n e1_ni 0 v=v(vcc_int)-0.3*v(e1_x)
re1_p e1_pi e1_p 50
re1_n e1_ni e1_n 50
ae2_dac [de2] [e2_x] edge_sel_dac
be2_p e2_pi 0 v=v(vcc_int)-0.3+0.3*v(e2_x)
be2_n e2_ni 0 v=v(vcc_int)-0.3*v(e2_x)
re2_p e2_pi e2_p 50
re2_n e2_ni e2_n 50
.ends edge_sel
