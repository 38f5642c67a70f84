.subckt cmos2cml in out_p out_n ibias vcc vdd vss lload=5.5u wbridge=1u lbridge=15u ltop=26u wtail=8u wswitch=3u wreference=6u

* The defaults give the 0.2 mA converter for mode and last, which switch at the prescaler rate.
* An input that moves at most once a logic cycle gets the 50 uA version:
* lload=27.4u wbridge=0.5u lbridge=30.6u ltop=28.2u wtail=2u wswitch=0.75u wreference=1.5u

* LOADS AND CASCODES
xload_p vcc out_p vss rppd w=1u l={lload} b=0 ; 1.5 kohm at 0.2 mA, 7.1 kohm at 50 uA, same swing
xload_n vcc out_n vss rppd w=1u l={lload} b=0 ; matches xload_p
xcascode_p out_p base emitter_p vss npn13G2 Nx=1 ; fT 150 GHz at 0.2 mA, 55 GHz at 50 uA (tables/npn_ic.csv)
xcascode_n out_n base emitter_n vss npn13G2 Nx=1 ; matches xcascode_p

* The switch pair leaves one cascode without current, and its emitter would then float up
* past the MOS limit while its VCE grows past BVCEO. The bridge keeps about a tenth of the
* tail in the idle cascode. At 50 uA the idle emitter sits some 40 mV higher, so the base is
* lowered by as much. A 3 um switch at 50 uA kicked that emitter to 1.35 V on the input edge,
* hence the switch pair shrinks with the tail.
xbridge emitter_p emitter_n vss rppd w={wbridge} l={lbridge} b=0 ; 3.9 kohm at 0.2 mA, 15.7 kohm at 50 uA, a tenth of the tail in the idle side

* BASE AND REFERENCE DIVIDER
xtop vcc base vss rppd w=0.5u l={ltop} b=0 ; 13.7 kohm, base at 0.74 of vcc keeps VCE under 1.55 V; 28.2 um drops it 40 mV for the smaller idle current
xmiddle base reference vss rppd w=0.5u l=40u b=0 ; 20.9 kohm
xbottom reference vss vss rppd w=0.5u l=34u b=0 ; 17.8 kohm, reference at 0.34 of vcc (0.85 V)

* SWITCH PAIR
xdiode ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 25 uA/um, 0.56 V at 50 uA
xtail tail ibias vss vss sg13_lv_nmos w={wtail} l=0.5u ng=1 as={wtail*0.34u} ad={wtail*0.34u} ps={2*wtail+0.68u} pd={2*wtail+0.68u} ; 25 uA/um as xdiode, 0.2 mA at 8 um, 50 uA at 2 um
xswitch emitter_n in tail vss sg13_lv_nmos w={wswitch} l=0.13u ng=1 as={wswitch*0.34u} ad={wswitch*0.34u} ps={2*wswitch+0.68u} pd={2*wswitch+0.68u} ; takes the tail once in passes the reference, width scales with the tail
xreference emitter_p reference tail vss sg13_lv_nmos w={wreference} l=0.13u ng=1 as={wreference*0.34u} ad={wreference*0.34u} ps={2*wreference+0.68u} pd={2*wreference+0.68u} ; twice the switch, keeps the tail above 0.1 V

.ends cmos2cml
