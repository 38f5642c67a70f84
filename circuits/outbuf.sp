.subckt outbuf in_p in_n clk_p clk_n ibias vcc vss

* INPUT PAIR
xq1 mid_n in_p tail vss npn13G2 Nx=2                       $ 1.15 mA per emitter at 2.3 mA, fT 320 GHz (tables/npn_ic.csv)
xq2 mid_p in_n tail vss npn13G2 Nx=2                       $ same as xq1

* CASCODE
* The inputs sit one VBE below level 0, so without the cascode the off transistor would see
* 1.9 V VCE at the fast corner. The bases sit 0.1 V below vcc. At vcc the cascode's internal
* base-collector junction forward biases by 0.58 V at the slow corner, and 0.15 V down the
* input pair's reaches 0.42 V instead, because its collector follows the cascode base.
xq3 clk_n cbase mid_n vss npn13G2 Nx=4                     $ half the density of xq1, for half the drop across rc
xq4 clk_p cbase mid_p vss npn13G2 Nx=4                     $ same as xq3

* CASCODE BASE
xrtop vcc cbase vss rppd w=2u l=11.15u b=0                 $ 1.45 kohm, 0.1 V at 69 uA
xrbottom cbase vss vss rppd w=0.5u l=67u b=0               $ 34.8 kohm
xcbase cbase vss cap_cmim w=15u l=15u                      $ 340 fF

* LOADS
xrload1 vcc clk_n vss rppd w=4u l=1.58u b=0                $ 120 ohm, 300 mV swing at 2.3 mA (benches/outbuf.sp)
xrload2 vcc clk_p vss rppd w=4u l=1.58u b=0                $ same as xrload1

* BIAS
* The tail follows the PTAT ibias, so the swing grows with temperature, from 260 mV at the fast
* corner to 365 mV at the slow one. A part taken from vcc would flatten it, but en must gate it.
xmdiode ibias ibias vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ gm/ID 6 at 17 uA/um, ibias between 0.45 and 0.8 V (tables/nmos_gmid.csv)
xmtail tail ibias vss vss sg13_lv_nmos w=3u l=1u ng=1 m=46 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 46 copies of xmdiode, 2.3 mA

.ends outbuf
