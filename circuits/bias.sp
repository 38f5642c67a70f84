.subckt bias en itune idp1 icc1 idp2 icc2 idp3 icc3 idp4 icc4 ib_on0 ib_on1
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17
+ vcc vdd vss

* PTAT CORE
* The vcc mirror is stacked two high so that every device stays under 1.32 V at vcc = 2.625 V.
* The lower pair sits in wells tied to their own sources.
xp1a pg1 pg1 vcc vcc sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2   $ 48 uA at 2.4 uA/um, VSG 0.59 V, gm/ID 8 (tables/pmos_gmid.csv)
xp1b pg2 pg2 pg1 pg1 sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2   $ same as xp1a, so the cascode drops one VSG
xp2a pm pg1 vcc vcc sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2   $ copy of xp1a, its drain held at pg1 by xp2b
xp2b vb pg2 pm pm sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2   $ copy of xp1b
xq1 vb vb emit vss npn13G2 Nx=1   $ one emitter, 0.77 V at 48 uA (tables/npn_ic.csv)
xq2 pg2 vb emit2 vss npn13G2 Nx=8   $ eight emitters, 56 mV of delta-VBE at 27 C
xrptat emit2 emit vss rppd w=2u l=8.8u b=0   $ 1.17 kohm, 48 uA a branch at 27 C
xn1 emit emit vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=40   $ both branches, 2.4 uA a unit, L = 4 for half the output conductance of L = 1 (own sweep)

* START-UP
* xpst lifts vb while the core is off and sits reverse biased below vb once it runs.
xpst vb gst vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ tens of uA at full VSG, lifts vb within the supply ramp
xpsense gst pon vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ one eighth of xpon, 6 uA against the 2 uA of xnpd
xnpd gst vdd vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak pull-down, 1.3 to 3.7 uA over the corners

* ALWAYS-ON OUTPUTS
xnon pon emit vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=20   $ half of xn1, 50 uA with its drain 0.23 V above emit
xpon pon pon vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ 50 uA at 1.25 uA/um, VSG 0.52 V, saturated into 0.8 V at vdd = 1.14 V
xpon0 ib_on0 pon vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpon
xpon1 ib_on1 pon vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpon

* SWITCHED OUTPUTS
* The feeds keep running while en is low, and the pull-ups take their current.
xnsw psw emit vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=20   $ same as xnon
xpsw psw psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ same as xpon
xusw psw en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ holds psw within 0.1 V of vdd against 50 uA
xpib0 ib0 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib1 ib1 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib2 ib2 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib3 ib3 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib4 ib4 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib5 ib5 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib6 ib6 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib7 ib7 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib8 ib8 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib9 ib9 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib10 ib10 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib11 ib11 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib12 ib12 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib13 ib13 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib14 ib14 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib15 ib15 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib16 ib16 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib17 ib17 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw

* TUNING
* xpcopy has 13 units where the ratio needs 12.5. The extra 4 % cancels the rise of xnfix
* as pdp climbs with code, which keeps idp + icc flat.
xnoff itune emit vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=3   $ 3 of the 40 units of xn1, the 7.5 uA floor of icc
xpit itune itune vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=25   $ up to 75 uA at 1 uA/um, VSG 0.4 to 0.5 V over the code range
xuit itune en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ same as xusw
xpcopy pdp itune vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=13   $ about half of xpit
xnfix pdp emit vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=30   $ 30 of the 40 units of xn1, 75 uA, half of idp + icc
xpdp pdp pdp vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=27   $ 42 to 71 uA at 0.5 to 0.9 uA/um
xudp pdp en vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ twice xusw, against the 75 uA of xnfix
xpicc1 icc1 itune vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=25   $ copy of xpit, icc = 7.5 uA + itune
xpicc2 icc2 itune vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=25   $ copy of xpit, icc = 7.5 uA + itune
xpicc3 icc3 itune vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=25   $ copy of xpit, icc = 7.5 uA + itune
xpicc4 icc4 itune vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=25   $ copy of xpit, icc = 7.5 uA + itune
xpidp1 idp1 pdp vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=54   $ twice xpdp, idp = 150 uA - icc
xpidp2 idp2 pdp vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=54   $ twice xpdp, idp = 150 uA - icc
xpidp3 idp3 pdp vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=54   $ twice xpdp, idp = 150 uA - icc
xpidp4 idp4 pdp vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=54   $ twice xpdp, idp = 150 uA - icc
.ends bias
