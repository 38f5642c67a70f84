.subckt cml2cmos in_p in_n out ibias vcc vdd vss

* INPUT FOLLOWERS
xfollower_p vcc in_p level_p vss npn13G2 Nx=1 ; 0.17 mA from the divider, fT 140 GHz
xfollower_n vcc in_n level_n vss npn13G2 Nx=1 ; matches xfollower_p

* LEVEL DIVIDERS
* The divider keeps the gate common mode at 0.54 of the follower level whatever the bias
* current does, and the capacitor across its upper leg passes the edge without waiting for
* the divider's own time constant.
xupper_p level_p gate_p vss rppd w=1u l=16u b=0 ; 4.2 kohm, gates at 0.76 and 0.92 V
xupper_n level_n gate_n vss rppd w=1u l=16u b=0 ; matches xupper_p
xlower_p gate_p vss vss rppd w=1u l=19u b=0 ; 5.0 kohm, 0.17 mA through the follower
xlower_n gate_n vss vss rppd w=1u l=19u b=0 ; matches xlower_p
xbypass_p level_p gate_p cap_cmim w=7u l=7u ; 73 fF, ten times the gate node
xbypass_n level_n gate_n cap_cmim w=7u l=7u ; matches xbypass_p

* COMPARATOR
xdiode ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 25 uA/um, 0.56 V at 50 uA
xtail tail ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; eight times ibias, held near 0.1 V by the pair
xpair_p mirror gate_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 100 uA/um at balance, gm/ID 5
xpair_n out gate_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xpair_p
xload mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 75 uA/um with the whole tail
xpull out mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.3 mA into the load, 35 ps edges

.ends cml2cmos
