* Behavioural stand-in for bias: fixed 50 uA outputs and the tuning split
.subckt bias en itune idp1 icc1 idp2 icc2 idp3 icc3 idp4 icc4 ib_on0 ib_on1 ib0 ib1 ib2
+ ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17 vcc vdd vss
vsense_dd vdd vdd_int 0
vtune vdd itune_x 0
rtune itune_x itune 1k
bon0 vdd ib_on0 i=50u
bon1 vdd ib_on1 i=50u
bib0 vdd ib0 i=50u*(v(en)>v(vdd_int)/2)
bib1 vdd ib1 i=50u*(v(en)>v(vdd_int)/2)
bib2 vdd ib2 i=50u*(v(en)>v(vdd_int)/2)
bib3 vdd ib3 i=50u*(v(en)>v(vdd_int)/2)
bib4 vdd ib4 i=50u*(v(en)>v(vdd_int)/2)
bib5 vdd ib5 i=50u*(v(en)>v(vdd_int)/2)
bib6 vdd ib6 i=50u*(v(en)>v(vdd_int)/2)
bib7 vdd ib7 i=50u*(v(en)>v(vdd_int)/2)
bib8 vdd ib8 i=50u*(v(en)>v(vdd_int)/2)
bib9 vdd ib9 i=50u*(v(en)>v(vdd_int)/2)
bib10 vdd ib10 i=50u*(v(en)>v(vdd_int)/2)
bib11 vdd ib11 i=50u*(v(en)>v(vdd_int)/2)
bib12 vdd ib12 i=50u*(v(en)>v(vdd_int)/2)
bib13 vdd ib13 i=50u*(v(en)>v(vdd_int)/2)
bib14 vdd ib14 i=50u*(v(en)>v(vdd_int)/2)
bib15 vdd ib15 i=50u*(v(en)>v(vdd_int)/2)
bib16 vdd ib16 i=50u*(v(en)>v(vdd_int)/2)
bib17 vdd ib17 i=50u*(v(en)>v(vdd_int)/2)
bicc1 vdd icc1 i=(7.5u+i(vtune))*(v(en)>v(vdd_int)/2)
bidp1 vdd idp1 i=(150u-7.5u-i(vtune))*(v(en)>v(vdd_int)/2)
bicc2 vdd icc2 i=(7.5u+i(vtune))*(v(en)>v(vdd_int)/2)
bidp2 vdd idp2 i=(150u-7.5u-i(vtune))*(v(en)>v(vdd_int)/2)
bicc3 vdd icc3 i=(7.5u+i(vtune))*(v(en)>v(vdd_int)/2)
bidp3 vdd idp3 i=(150u-7.5u-i(vtune))*(v(en)>v(vdd_int)/2)
bicc4 vdd icc4 i=(7.5u+i(vtune))*(v(en)>v(vdd_int)/2)
bidp4 vdd idp4 i=(150u-7.5u-i(vtune))*(v(en)>v(vdd_int)/2)
rspare ib17 vss 10k
.ends bias
