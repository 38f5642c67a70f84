* Behavioural stand-in for dac_medium: 127 units of 0.45uA sunk from itune
.subckt dac_medium therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20
+ therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42
+ therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53
+ therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 therm63 therm64
+ therm65 therm66 therm67 therm68 therm69 therm70 therm71 therm72 therm73 therm74 therm75
+ therm76 therm77 therm78 therm79 therm80 therm81 therm82 therm83 therm84 therm85 therm86
+ therm87 therm88 therm89 therm90 therm91 therm92 therm93 therm94 therm95 therm96 therm97
+ therm98 therm99 therm100 therm101 therm102 therm103 therm104 therm105 therm106 therm107
+ therm108 therm109 therm110 therm111 therm112 therm113 therm114 therm115 therm116
+ therm117 therm118 therm119 therm120 therm121 therm122 therm123 therm124 therm125
+ therm126 itune ibias vdd vss
vsense_dd vdd vdd_int 0
vbias ibias vss 0.6
bsink itune vss
+ i=0.45u*((v(therm0)>v(vdd_int)/2)+(v(therm1)>v(vdd_int)/2)+(v(therm2)>v(vdd_int)/2)+(v(therm3)>v(vdd_int)/2)+(v(therm4)>v(vdd_int)/2)+(v(therm5)>v(vdd_int)/2)+(v(therm6)>v(vdd_int)/2)+(v(therm7)>v(vdd_int)/2)+(v(therm8)>v(vdd_int)/2)+(v(therm9)>v(vdd_int)/2)+(v(therm10)>v(vdd_int)/2)+(v(therm11)>v(vdd_int)/2)+(v(therm12)>v(vdd_int)/2)+(v(therm13)>v(vdd_int)/2)+(v(therm14)>v(vdd_int)/2)+(v(therm15)>v(vdd_int)/2)+(v(therm16)>v(vdd_int)/2)+(v(therm17)>v(vdd_int)/2)+(v(therm18)>v(vdd_int)/2)+(v(therm19)>v(vdd_int)/2)+(v(therm20)>v(vdd_int)/2)+(v(therm21)>v(vdd_int)/2)+(v(therm22)>v(vdd_int)/2)+(v(therm23)>v(vdd_int)/2)+(v(therm24)>v(vdd_int)/2)+(v(therm25)>v(vdd_int)/2)+(v(therm26)>v(vdd_int)/2)+(v(therm27)>v(vdd_int)/2)+(v(therm28)>v(vdd_int)/2)+(v(therm29)>v(vdd_int)/2)+(v(therm30)>v(vdd_int)/2)+(v(therm31)>v(vdd_int)/2)+(v(therm32)>v(vdd_int)/2)+(v(therm33)>v(vdd_int)/2)+(v(therm34)>v(vdd_int)/2)+(v(therm35)>v(vdd_int)/2)+(v(therm36)>v(vdd_int)/2)+(v(therm37)>v(vdd_int)/2)+(v(therm38)>v(vdd_int)/2)+(v(therm39)>v(vdd_int)/2)+(v(therm40)>v(vdd_int)/2)+(v(therm41)>v(vdd_int)/2)+(v(therm42)>v(vdd_int)/2)+(v(therm43)>v(vdd_int)/2)+(v(therm44)>v(vdd_int)/2)+(v(therm45)>v(vdd_int)/2)+(v(therm46)>v(vdd_int)/2)+(v(therm47)>v(vdd_int)/2)+(v(therm48)>v(vdd_int)/2)+(v(therm49)>v(vdd_int)/2)+(v(therm50)>v(vdd_int)/2)+(v(therm51)>v(vdd_int)/2)+(v(therm52)>v(vdd_int)/2)+(v(therm53)>v(vdd_int)/2)+(v(therm54)>v(vdd_int)/2)+(v(therm55)>v(vdd_int)/2)+(v(therm56)>v(vdd_int)/2)+(v(therm57)>v(vdd_int)/2)+(v(therm58)>v(vdd_int)/2)+(v(therm59)>v(vdd_int)/2)+(v(therm60)>v(vdd_int)/2)+(v(therm61)>v(vdd_int)/2)+(v(therm62)>v(vdd_int)/2)+(v(therm63)>v(vdd_int)/2)+(v(therm64)>v(vdd_int)/2)+(v(therm65)>v(vdd_int)/2)+(v(therm66)>v(vdd_int)/2)+(v(therm67)>v(vdd_int)/2)+(v(therm68)>v(vdd_int)/2)+(v(therm69)>v(vdd_int)/2)+(v(therm70)>v(vdd_int)/2)+(v(therm71)>v(vdd_int)/2)+(v(therm72)>v(vdd_int)/2)+(v(therm73)>v(vdd_int)/2)+(v(therm74)>v(vdd_int)/2)+(v(therm75)>v(vdd_int)/2)+(v(therm76)>v(vdd_int)/2)+(v(therm77)>v(vdd_int)/2)+(v(therm78)>v(vdd_int)/2)+(v(therm79)>v(vdd_int)/2)+(v(therm80)>v(vdd_int)/2)+(v(therm81)>v(vdd_int)/2)+(v(therm82)>v(vdd_int)/2)+(v(therm83)>v(vdd_int)/2)+(v(therm84)>v(vdd_int)/2)+(v(therm85)>v(vdd_int)/2)+(v(therm86)>v(vdd_int)/2)+(v(therm87)>v(vdd_int)/2)+(v(therm88)>v(vdd_int)/2)+(v(therm89)>v(vdd_int)/2)+(v(therm90)>v(vdd_int)/2)+(v(therm91)>v(vdd_int)/2)+(v(therm92)>v(vdd_int)/2)+(v(therm93)>v(vdd_int)/2)+(v(therm94)>v(vdd_int)/2)+(v(therm95)>v(vdd_int)/2)+(v(therm96)>v(vdd_int)/2)+(v(therm97)>v(vdd_int)/2)+(v(therm98)>v(vdd_int)/2)+(v(therm99)>v(vdd_int)/2)+(v(therm100)>v(vdd_int)/2)+(v(therm101)>v(vdd_int)/2)+(v(therm102)>v(vdd_int)/2)+(v(therm103)>v(vdd_int)/2)+(v(therm104)>v(vdd_int)/2)+(v(therm105)>v(vdd_int)/2)+(v(therm106)>v(vdd_int)/2)+(v(therm107)>v(vdd_int)/2)+(v(therm108)>v(vdd_int)/2)+(v(therm109)>v(vdd_int)/2)+(v(therm110)>v(vdd_int)/2)+(v(therm111)>v(vdd_int)/2)+(v(therm112)>v(vdd_int)/2)+(v(therm113)>v(vdd_int)/2)+(v(therm114)>v(vdd_int)/2)+(v(therm115)>v(vdd_int)/2)+(v(therm116)>v(vdd_int)/2)+(v(therm117)>v(vdd_int)/2)+(v(therm118)>v(vdd_int)/2)+(v(therm119)>v(vdd_int)/2)+(v(therm120)>v(vdd_int)/2)+(v(therm121)>v(vdd_int)/2)+(v(therm122)>v(vdd_int)/2)+(v(therm123)>v(vdd_int)/2)+(v(therm124)>v(vdd_int)/2)+(v(therm125)>v(vdd_int)/2)+(v(therm126)>v(vdd_int)/2))
.ends dac_medium
