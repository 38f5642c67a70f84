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

* ENABLE
* en_n falls ahead of en_buf, so an output switch closes before its dump switch opens.
xinv_n en_n en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv_p en_n en vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ drives 224 um of switch gate, so the outputs switch within about 1 ns
xbuf_n en_buf en_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuf_p en_buf en_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SWITCHED OUTPUTS
* With en low, every gated output steers its current into a dump diode at the level of its
* load, so the mirror lines and their drains stay at their operating points and the outputs
* settle within a few ns of en. Collapsing the lines instead cost about 120 ns to slew back.
* Each switch pair sits in a well tied to its mirror drain, which removes the body effect
* from a switch driven with only 0.5 to 0.7 V.
xnsw psw emit vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=20   $ same as xnon
xpsw psw psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ same as xpon

* DAC feeds
* ib0 and ib1 feed the DAC inputs and are not gated. Their input lines would otherwise start
* from 0 V and take about 100 ns to charge.
xpib0 ib0 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xpib1 ib1 psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw

* Gated bias outputs
xpib2 ib2_mirror psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xsib2 ib2 en_n ib2_mirror ib2_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 56 to 63 mV at 50 uA over the corners
xdib2 ib_dump en_buf ib2_mirror ib2_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ same as xsib2
xpib3 ib3_mirror psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xsib3 ib3 en_n ib3_mirror ib3_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib3 ib_dump en_buf ib3_mirror ib3_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib4 ib4_mirror psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xsib4 ib4 en_n ib4_mirror ib4_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib4 ib_dump en_buf ib4_mirror ib4_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib5 ib5_mirror psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xsib5 ib5 en_n ib5_mirror ib5_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib5 ib_dump en_buf ib5_mirror ib5_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib6 ib6_mirror psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xsib6 ib6 en_n ib6_mirror ib6_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib6 ib_dump en_buf ib6_mirror ib6_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib7 ib7_mirror psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xsib7 ib7 en_n ib7_mirror ib7_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib7 ib_dump en_buf ib7_mirror ib7_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib8 ib8_mirror psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xsib8 ib8 en_n ib8_mirror ib8_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib8 ib_dump en_buf ib8_mirror ib8_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib9 ib9_mirror psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xsib9 ib9 en_n ib9_mirror ib9_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib9 ib_dump en_buf ib9_mirror ib9_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib10 ib10_mirror psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xsib10 ib10 en_n ib10_mirror ib10_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib10 ib_dump en_buf ib10_mirror ib10_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib11 ib11_mirror psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xsib11 ib11 en_n ib11_mirror ib11_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib11 ib_dump en_buf ib11_mirror ib11_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib12 ib12_mirror psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xsib12 ib12 en_n ib12_mirror ib12_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib12 ib_dump en_buf ib12_mirror ib12_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib13 ib13_mirror psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xsib13 ib13 en_n ib13_mirror ib13_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib13 ib_dump en_buf ib13_mirror ib13_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib14 ib14_mirror psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xsib14 ib14 en_n ib14_mirror ib14_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib14 ib_dump en_buf ib14_mirror ib14_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib15 ib15_mirror psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xsib15 ib15 en_n ib15_mirror ib15_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib15 ib_dump en_buf ib15_mirror ib15_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib16 ib16_mirror psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xsib16 ib16 en_n ib16_mirror ib16_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib16 ib_dump en_buf ib16_mirror ib16_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpib17 ib17_mirror psw vdd vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8   $ copy of xpsw
xsib17 ib17 en_n ib17_mirror ib17_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib17 ib_dump en_buf ib17_mirror ib17_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdump_ib ib_dump ib_dump vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=16   $ 16 copies of the ring stage's ibias diode

* TUNING
* xpcopy has 13 units where the ratio needs 12.5. The extra 4 % cancels the rise of xnfix
* as pdp climbs with code, which keeps idp + icc flat.
xnoff itune emit vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=3   $ 3 of the 40 units of xn1, the 7.5 uA floor of icc
xpit itune itune vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=25   $ up to 75 uA at 1 uA/um, VSG 0.4 to 0.5 V over the code range
xpcopy pdp itune vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=13   $ about half of xpit
xnfix pdp emit vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=30   $ 30 of the 40 units of xn1, 75 uA, half of idp + icc
xpdp pdp pdp vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=27   $ 42 to 71 uA at 0.5 to 0.9 uA/um

* Gated tuning outputs
xpicc1 icc1_mirror itune vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=25   $ copy of xpit, icc = 7.5 uA + itune
xsicc1 icc1 en_n icc1_mirror icc1_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 150 to 170 mV at 34 to 42 uA over the corners
xdicc1 icc_dump en_buf icc1_mirror icc1_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ same as xsicc1
xpicc2 icc2_mirror itune vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=25   $ copy of xpit, icc = 7.5 uA + itune
xsicc2 icc2 en_n icc2_mirror icc2_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdicc2 icc_dump en_buf icc2_mirror icc2_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpicc3 icc3_mirror itune vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=25   $ copy of xpit, icc = 7.5 uA + itune
xsicc3 icc3 en_n icc3_mirror icc3_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdicc3 icc_dump en_buf icc3_mirror icc3_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpicc4 icc4_mirror itune vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=25   $ copy of xpit, icc = 7.5 uA + itune
xsicc4 icc4 en_n icc4_mirror icc4_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdicc4 icc_dump en_buf icc4_mirror icc4_mirror sg13_lv_pmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpidp1 idp1_mirror pdp vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=54   $ twice xpdp, idp = 150 uA - icc
xsidp1 idp1 en_n idp1_mirror idp1_mirror sg13_lv_pmos w=4u l=0.13u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ twice xsicc1, 110 to 120 mV at 100 to 135 uA
xdidp1 idp_dump en_buf idp1_mirror idp1_mirror sg13_lv_pmos w=4u l=0.13u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ same as xsidp1
xpidp2 idp2_mirror pdp vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=54   $ twice xpdp, idp = 150 uA - icc
xsidp2 idp2 en_n idp2_mirror idp2_mirror sg13_lv_pmos w=4u l=0.13u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdidp2 idp_dump en_buf idp2_mirror idp2_mirror sg13_lv_pmos w=4u l=0.13u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpidp3 idp3_mirror pdp vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=54   $ twice xpdp, idp = 150 uA - icc
xsidp3 idp3 en_n idp3_mirror idp3_mirror sg13_lv_pmos w=4u l=0.13u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdidp3 idp_dump en_buf idp3_mirror idp3_mirror sg13_lv_pmos w=4u l=0.13u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpidp4 idp4_mirror pdp vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=54   $ twice xpdp, idp = 150 uA - icc
xsidp4 idp4 en_n idp4_mirror idp4_mirror sg13_lv_pmos w=4u l=0.13u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdidp4 idp_dump en_buf idp4_mirror idp4_mirror sg13_lv_pmos w=4u l=0.13u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdump_icc icc_dump icc_dump vss vss sg13_lv_nmos w=7.5u l=0.5u as=2.55p ad=2.55p ps=15.68u pd=15.68u m=4   $ 4 copies of the ring stage's icc diode
xdump_idp idp_dump idp_dump vss vss sg13_lv_nmos w=7.5u l=0.5u as=2.55p ad=2.55p ps=15.68u pd=15.68u m=4   $ 4 copies of the ring stage's idp diode
.ends bias
