.subckt cap_bank node band0 band1 band2 vdd vss

* FIXED LOAD
xcfixed node vss cap_cmim w=9.27u l=9.27u            $ 130 fF, sets the fastest band near 4.7 GHz

* SWITCHED STEPS
* An open switch leaves its bottom plate floating near vss. Hold every band input high while vcc
* ramps, because the plate otherwise follows the node up and stresses the switch.
xc0 node d0 cap_cmim w=2.67u l=2.67u                 $ 11 fF, one band step of about 11 ps
xc1 node d1 cap_cmim w=2.67u l=5.34u                 $ twice xc0
xc2 node d2 cap_cmim w=5.34u l=5.34u                 $ four times xc0
xm0 d0 band0 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u   $ 400 ohm on, 4.4 ps with xc0, junction small beside it
xm1 d1 band1 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u   $ twice xm0, same time constant
xm2 d2 band2 vss vss sg13_lv_nmos w=6.8u l=0.13u ng=1 as=2.312p ad=2.312p ps=14.28u pd=14.28u $ four times xm0, same time constant

.ends cap_bank
