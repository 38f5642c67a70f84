.subckt ring_mux ring_p ring_n ref_p ref_n sel_p sel_n out_p out_n tap_p tap_n idp icc ibias vcc vss

* LOADS
xrload_p vcc out_p vss rppd w=4u l=2.8u b=0          $ 200 ohm, 300 mV at the 1.5 mA tail total
xrload_n vcc out_n vss rppd w=4u l=2.8u b=0          $ same as xrload_p

* RING AND REFERENCE PAIRS
xq1 out_n ring_p ring_tail vss npn13G2 Nx=1          $ 0.85 to 1.43 mA, fT 300 to 330 GHz (tables/npn_ic.csv)
xq2 out_p ring_n ring_tail vss npn13G2 Nx=1          $ same as xq1
xq3 out_n ref_p ref_tail vss npn13G2 Nx=1            $ same as xq1
xq4 out_p ref_n ref_tail vss npn13G2 Nx=1            $ same as xq1

* SELECT PAIR
xq5 ring_tail sel_n s1 vss npn13G2 Nx=1              $ same current as the upper pairs
xq6 ref_tail sel_p s1 vss npn13G2 Nx=1               $ same as xq5

* CROSS-COUPLED PAIR
xq7 out_n out_p e7 vss npn13G2 Nx=1                  $ 0.08 to 0.65 mA, smallest device
xq8 out_p out_n e8 vss npn13G2 Nx=1                  $ same as xq7
xrdegen7 e7 t2 vss rppd w=1u l=0.7u b=0              $ 250 ohm, keeps the period nearly linear in icc
xrdegen8 e8 t2 vss rppd w=1u l=0.7u b=0              $ same as xrdegen7
xq9 t2 t2 s2 vss npn13G2 Nx=1                        $ smallest device, one VBE of shift as the select pair gives the other tail

* TUNING MIRRORS
xmdp_diode idp idp vss vss sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u      $ 19 uA/um, gm/ID 7.7 at 142.5 uA (tables/nmos_gmid.csv)
xmdp_tail s1 idp vss vss sg13_lv_nmos w=7.5u l=0.5u ng=1 m=10 as=2.55p ad=2.55p ps=15.68u pd=15.68u   $ ten copies of xmdp_diode, 1.43 mA at 0.25 V
xmcc_diode icc icc vss vss sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u      $ same as xmdp_diode, so the two tails match
xmcc_tail s2 icc vss vss sg13_lv_nmos w=7.5u l=0.5u ng=1 m=10 as=2.55p ad=2.55p ps=15.68u pd=15.68u   $ ten copies of xmcc_diode

* PHASE TAP
xq10 vcc out_p tap_p vss npn13G2 Nx=1                $ 150 uA, fT 130 GHz
xq11 vcc out_n tap_n vss npn13G2 Nx=1                $ same as xq10
xrdrop_p tap_p sink_p vss rppd w=0.5u l=9.6u b=0     $ 5 kohm, drops 0.75 V so the tap nMOS stays under 1.32 V
xrdrop_n tap_n sink_n vss rppd w=0.5u l=9.6u b=0     $ same as xrdrop_p
xmbias ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ 25 uA/um, port near 0.56 V (tables/nmos_gmid.csv)
xmtap_p sink_p ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ three copies of xmbias, 150 uA
xmtap_n sink_n ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ same as xmtap_p

.ends ring_mux
