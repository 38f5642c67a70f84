* Behavioural stand-in for ring_mux: the ring stage with a select blend of ring and reference
.subckt ring_mux ring_p ring_n ref_p ref_n sel_p sel_n out_p out_n tap_p tap_n idp icc ibias vcc vss
vsense_cc vcc vcc_int 0
.param tau0=50.5p gain_cc=5485
vdp idp vss 0.6
vcc_sense icc icc_sink 0
vcc_sink icc_sink vss 0.6
vbias ibias vss 0.6
bs s 0 v=0.5+0.5*tanh((v(sel_p)-v(sel_n))/0.03)
bx 0 x i=(0.3*(v(s)*tanh((v(ref_p)-v(ref_n))/0.05)+(1-v(s))*tanh((v(ring_p)-v(ring_n))/0.05))-v(x))/(1k*(1+gain_cc*i(vcc_sense)))
cx x 0 {tau0/1k}
bp out_p 0 v=v(vcc_int)-0.15+0.5*v(x)
bn out_n 0 v=v(vcc_int)-0.15-0.5*v(x)
btp tap_p 0 v=v(vcc_int)-1.05+0.5*v(x)
btn tap_n 0 v=v(vcc_int)-1.05-0.5*v(x)
.ends ring_mux
