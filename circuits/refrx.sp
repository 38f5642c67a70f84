.subckt refrx ref_in ref_p ref_n ibias vcc vss

* TERMINATION AND COUPLING
xrterm ref_in vss vss rppd w=10u l=1.65u b=0               $ 50 ohm, wide so the contacts add little
xccouple ref_in in_p cap_cmim w=26u l=26u                  $ 1 pF, 40 times the pair's input
xrbias mid in_p vss rppd w=0.5u l=9.5u b=0                 $ 5 kohm, 5 ns with xccouple so start-up ends within 20 ns

* INPUT COMMON MODE
* The bases sit 0.2 vcc below vcc. Set higher, the tail nMOS would pass 1.32 V at the fast
* corner, and set lower, the off transistor would pass 1.6 V VCE there.
xrtop vcc mid vss rppd w=0.5u l=24u b=0                    $ 12.5 kohm, 40 uA divider
xrbottom mid vss vss rppd w=0.5u l=97u b=0                 $ 50 kohm, mid at 0.8 vcc
xcmid mid vss cap_cmim w=26u l=26u                         $ 1 pF, holds the reference side against kickback

* RECEIVER
xq1 ref_n in_p tail vss npn13G2 Nx=1                       $ 1 mA keeps the multiplexer kickback under 0.7 ps (fT 300 GHz, tables/npn_ic.csv)
xq2 ref_p mid tail vss npn13G2 Nx=1                        $ same as xq1
xrload1 vcc ref_n vss rppd w=2u l=2.04u b=0                $ 300 ohm, 300 mV at 1 mA
xrload2 vcc ref_p vss rppd w=2u l=2.04u b=0                $ same as xrload1
xrdegen tail sink vss rppd w=2u l=1.27u b=0                $ 200 ohm, drops 0.2 V so the tail nMOS stays under 1.32 V

* BIAS
xmdiode ibias ibias vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ gm/ID 6 at 17 uA/um, ibias between 0.45 and 0.8 V at every corner (tables/nmos_gmid.csv)
xmtail sink ibias vss vss sg13_lv_nmos w=3u l=1u ng=1 m=20 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 20 copies of xmdiode, 1 mA

.ends refrx
