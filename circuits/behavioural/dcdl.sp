* Behavioural stand-in for dcdl: an RC delay whose resistance grows with the code
.subckt dcdl in out fix_in fix_out coarse0 coarse1 coarse2 coarse3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 vdd vss
vsense_dd vdd vdd_int 0
.param c_unit=100f ps_per_ohm={0.6931*c_unit}
bcode code 0 v=(40*(v(coarse0)+2*v(coarse1)+4*v(coarse2)+8*v(coarse3))
+ +3*(v(fine0)+v(fine1)+v(fine2)+v(fine3)+v(fine4)+v(fine5)+v(fine6)+v(fine7)+v(fine8)+v(fine9)+v(fine10)+v(fine11)+v(fine12)+v(fine13)+v(fine14)+v(fine15)+v(fine16)+v(fine17)+v(fine18)+v(fine19)+v(fine20)+v(fine21)+v(fine22)+v(fine23)+v(fine24)+v(fine25)+v(fine26)+v(fine27)+v(fine28)+v(fine29)+v(fine30)))/v(vdd_int)
bline 0 xl i=(v(in)-v(xl))/((150+v(code))*1e-12/{ps_per_ohm})
cline xl 0 {c_unit}
bfix 0 xf i=(v(fix_in)-v(xf))/(154e-12/{ps_per_ohm})
cfix xf 0 {c_unit}
bout out 0 v=v(vdd_int)*(0.5+0.5*tanh((v(xl)-v(vdd_int)/2)/0.01))
bfout fix_out 0 v=v(vdd_int)*(0.5+0.5*tanh((v(xf)-v(vdd_int)/2)/0.01))
.ends dcdl
