.subckt ring ref_p ref_n sel_p sel_n out_p out_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n
+ tap4_p tap4_n band0 band1 band2 idp1 icc1 idp2 icc2 idp3 icc3 idp4 icc4 ib1 ib2 ib3 ib4
+ vcc vdd vss

* STAGES
* The first stage takes the multiplexer output crossed, the single inversion of the ring.
xstage1 out_n out_p n1_p n1_n tap1_p tap1_n idp1 icc1 ib1 vcc vss ring_stage
xstage2 n1_p n1_n n2_p n2_n tap2_p tap2_n idp2 icc2 ib2 vcc vss ring_stage
xstage3 n2_p n2_n n3_p n3_n tap3_p tap3_n idp3 icc3 ib3 vcc vss ring_stage
xmux n3_p n3_n ref_p ref_n sel_p sel_n out_p out_n tap4_p tap4_n idp4 icc4 ib4 vcc vss ring_mux

* BANKS
xbank1_p n1_p band0 band1 band2 vdd vss cap_bank
xbank1_n n1_n band0 band1 band2 vdd vss cap_bank
xbank2_p n2_p band0 band1 band2 vdd vss cap_bank
xbank2_n n2_n band0 band1 band2 vdd vss cap_bank
xbank3_p n3_p band0 band1 band2 vdd vss cap_bank
xbank3_n n3_n band0 band1 band2 vdd vss cap_bank
xbank4_p out_p band0 band1 band2 vdd vss cap_bank
xbank4_n out_n band0 band1 band2 vdd vss cap_bank

* WIRE ESTIMATES
cw1_p n1_p vss 5f                                    $ wire estimate
cw1_n n1_n vss 5f                                    $ wire estimate
cw2_p n2_p vss 5f                                    $ wire estimate
cw2_n n2_n vss 5f                                    $ wire estimate
cw3_p n3_p vss 5f                                    $ wire estimate
cw3_n n3_n vss 5f                                    $ wire estimate
cw4_p out_p vss 5f                                   $ wire estimate
cw4_n out_n vss 5f                                   $ wire estimate

.ends ring
