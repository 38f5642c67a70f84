* Behavioural stand-in for cml2cmos
.subckt cml2cmos in_p in_n out ibias vcc vdd vss
vsense_dd vdd vdd_int 0
vbias ibias vss 0.6
bx x 0 v=v(vdd_int)*(0.5+0.5*tanh((v(in_p)-v(in_n))/0.02))
rx x y 2k
cy y 0 10f
bo out 0 v=v(vdd_int)*(0.5+0.5*tanh((v(y)-v(vdd_int)/2)/0.02))
.ends cml2cmos
