* Behavioural stand-in for cmos2cml
.subckt cmos2cml in out_p out_n ibias vcc vdd vss
vsense_dd vdd vdd_int 0
vsense_cc vcc vcc_int 0
vbias ibias vss 0.6
bx x 0 v=tanh((v(in)-v(vdd_int)/2)/0.05)
rx x y 2k
cy y 0 10f
bp out_p 0 v=v(vcc_int)-0.15+0.15*v(y)
bn out_n 0 v=v(vcc_int)-0.15-0.15*v(y)
.ends cmos2cml
