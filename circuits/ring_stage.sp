.subckt ring_stage in_p in_n out_p out_n tap_p tap_n idp icc ibias vcc vss

* LOADS
xrload_p vcc out_p vss rppd w=4u l=2.8u b=0          $ 200 ohm, 300 mV at the 1.5 mA tail total
xrload_n vcc out_n vss rppd w=4u l=2.8u b=0          $ same as xrload_p

* INPUT PAIR
xq1 out_n in_p t1 vss npn13G2 Nx=1                   $ 0.85 to 1.43 mA, fT 300 to 330 GHz (tables/npn_ic.csv)
xq2 out_p in_n t1 vss npn13G2 Nx=1                   $ same as xq1

* CROSS-COUPLED PAIR
xq3 out_n out_p e3 vss npn13G2 Nx=1                  $ 0.08 to 0.65 mA, smallest device
xq4 out_p out_n e4 vss npn13G2 Nx=1                  $ same as xq3
xrdegen3 e3 t2 vss rppd w=1u l=0.7u b=0              $ 250 ohm, keeps the period nearly linear in icc
xrdegen4 e4 t2 vss rppd w=1u l=0.7u b=0              $ same as xrdegen3

* TAIL LEVEL SHIFT
* A diode-connected npn under each pair drops its tail one VBE, the same stack as the select pair
* of the multiplexer, so the tail nMOS drains stay under 1.32 V. Cascodes whose bases cross onto
* the other pair's emitter node would save the bias but form a loop that oscillates near 37 GHz.
xq5 t1 t1 s1 vss npn13G2 Nx=1                        $ up to 1.43 mA, same device as xq1
xq6 t2 t2 s2 vss npn13G2 Nx=1                        $ up to 0.65 mA, smallest device

* TUNING MIRRORS
xmdp_diode idp idp vss vss sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u      $ 19 uA/um, gm/ID 7.7 at 142.5 uA (tables/nmos_gmid.csv)
xmdp_tail s1 idp vss vss sg13_lv_nmos w=7.5u l=0.5u ng=1 m=10 as=2.55p ad=2.55p ps=15.68u pd=15.68u   $ ten copies of xmdp_diode, 1.43 mA at 0.25 V
xmcc_diode icc icc vss vss sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u      $ same as xmdp_diode, so the two tails match
xmcc_tail s2 icc vss vss sg13_lv_nmos w=7.5u l=0.5u ng=1 m=10 as=2.55p ad=2.55p ps=15.68u pd=15.68u   $ ten copies of xmcc_diode

* PHASE TAPS
xq7 vcc out_p tap_p vss npn13G2 Nx=1                 $ 150 uA, fT 130 GHz
xq8 vcc out_n tap_n vss npn13G2 Nx=1                 $ same as xq7
xrdrop_p tap_p sink_p vss rppd w=0.5u l=9.6u b=0     $ 5 kohm, drops 0.75 V so the tap nMOS stays under 1.32 V
xrdrop_n tap_n sink_n vss rppd w=0.5u l=9.6u b=0     $ same as xrdrop_p
xmbias ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ 25 uA/um, port near 0.56 V (tables/nmos_gmid.csv)
xmtap_p sink_p ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ three copies of xmbias, 150 uA
xmtap_n sink_n ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ same as xmtap_p

.ends ring_stage
