.subckt cmos2cml in out_p out_n ibias vcc vdd vss

* LOADS AND CASCODES
xload_p vcc out_p vss rppd w=1u l=5.5u b=0 ; 1.5 kohm, 0.3 V at the 0.2 mA tail
xload_n vcc out_n vss rppd w=1u l=5.5u b=0 ; matches xload_p
xcascode_p out_p base emitter_p vss npn13G2 Nx=1 ; 0.2 mA, fT 150 GHz
xcascode_n out_n base emitter_n vss npn13G2 Nx=1 ; matches xcascode_p

* The switch pair leaves one cascode without current, and its emitter would then float up
* past the MOS limit while its VCE grows past BVCEO. The bridge keeps about 20 uA in the
* idle cascode.
xbridge emitter_p emitter_n vss rppd w=1u l=15u b=0 ; 4.0 kohm, 20 uA in the idle side

* BASE AND REFERENCE DIVIDER
xtop vcc base vss rppd w=0.5u l=26u b=0 ; 13.7 kohm, base at 0.74 of vcc keeps VCE under 1.55 V
xmiddle base reference vss rppd w=0.5u l=40u b=0 ; 20.9 kohm
xbottom reference vss vss rppd w=0.5u l=34u b=0 ; 17.8 kohm, reference at 0.34 of vcc (0.85 V)

* SWITCH PAIR
xdiode ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 25 uA/um, 0.56 V at 50 uA
xtail tail ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; four times ibias, 0.2 mA
xswitch emitter_n in tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; takes the tail once in passes the reference
xreference emitter_p reference tail vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; twice the switch, keeps the tail above 0.1 V

.ends cmos2cml
