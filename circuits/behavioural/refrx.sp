* Behavioural stand-in for refrx: 50 ohm termination and a limiting receiver
.subckt refrx ref_in ref_p ref_n ibias vcc vss
vsense_cc vcc vcc_int 0
vbias ibias vss 0.6
rterm ref_in vss 50
bx x 0 v=tanh((v(ref_in)-0.2)/0.05)
rx x y 1k
cy y 0 10f
bp ref_p 0 v=v(vcc_int)-0.15+0.15*v(y)
bn ref_n 0 v=v(vcc_int)-0.15-0.15*v(y)
.ends refrx
