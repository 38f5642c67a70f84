* Behavioural stand-in for dac_fine: 63 units of 0.015uA sunk from itune
.subckt dac_fine therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20
+ therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42
+ therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53
+ therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 itune ibias vdd
+ vss
vsense_dd vdd vdd_int 0
vbias ibias vss 0.6
bsink itune vss
+ i=0.015u*((v(therm0)>v(vdd_int)/2)+(v(therm1)>v(vdd_int)/2)+(v(therm2)>v(vdd_int)/2)+(v(therm3)>v(vdd_int)/2)+(v(therm4)>v(vdd_int)/2)+(v(therm5)>v(vdd_int)/2)+(v(therm6)>v(vdd_int)/2)+(v(therm7)>v(vdd_int)/2)+(v(therm8)>v(vdd_int)/2)+(v(therm9)>v(vdd_int)/2)+(v(therm10)>v(vdd_int)/2)+(v(therm11)>v(vdd_int)/2)+(v(therm12)>v(vdd_int)/2)+(v(therm13)>v(vdd_int)/2)+(v(therm14)>v(vdd_int)/2)+(v(therm15)>v(vdd_int)/2)+(v(therm16)>v(vdd_int)/2)+(v(therm17)>v(vdd_int)/2)+(v(therm18)>v(vdd_int)/2)+(v(therm19)>v(vdd_int)/2)+(v(therm20)>v(vdd_int)/2)+(v(therm21)>v(vdd_int)/2)+(v(therm22)>v(vdd_int)/2)+(v(therm23)>v(vdd_int)/2)+(v(therm24)>v(vdd_int)/2)+(v(therm25)>v(vdd_int)/2)+(v(therm26)>v(vdd_int)/2)+(v(therm27)>v(vdd_int)/2)+(v(therm28)>v(vdd_int)/2)+(v(therm29)>v(vdd_int)/2)+(v(therm30)>v(vdd_int)/2)+(v(therm31)>v(vdd_int)/2)+(v(therm32)>v(vdd_int)/2)+(v(therm33)>v(vdd_int)/2)+(v(therm34)>v(vdd_int)/2)+(v(therm35)>v(vdd_int)/2)+(v(therm36)>v(vdd_int)/2)+(v(therm37)>v(vdd_int)/2)+(v(therm38)>v(vdd_int)/2)+(v(therm39)>v(vdd_int)/2)+(v(therm40)>v(vdd_int)/2)+(v(therm41)>v(vdd_int)/2)+(v(therm42)>v(vdd_int)/2)+(v(therm43)>v(vdd_int)/2)+(v(therm44)>v(vdd_int)/2)+(v(therm45)>v(vdd_int)/2)+(v(therm46)>v(vdd_int)/2)+(v(therm47)>v(vdd_int)/2)+(v(therm48)>v(vdd_int)/2)+(v(therm49)>v(vdd_int)/2)+(v(therm50)>v(vdd_int)/2)+(v(therm51)>v(vdd_int)/2)+(v(therm52)>v(vdd_int)/2)+(v(therm53)>v(vdd_int)/2)+(v(therm54)>v(vdd_int)/2)+(v(therm55)>v(vdd_int)/2)+(v(therm56)>v(vdd_int)/2)+(v(therm57)>v(vdd_int)/2)+(v(therm58)>v(vdd_int)/2)+(v(therm59)>v(vdd_int)/2)+(v(therm60)>v(vdd_int)/2)+(v(therm61)>v(vdd_int)/2)+(v(therm62)>v(vdd_int)/2))
.ends dac_fine
