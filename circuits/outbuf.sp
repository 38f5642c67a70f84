.subckt outbuf in_p in_n clk_p clk_n ibias vcc vss

* INPUT PAIR
xq1 mid_n in_p tail vss npn13G2 Nx=2                       $ 1.25 mA per emitter at 2.5 mA, fT 320 GHz (tables/npn_ic.csv)
xq2 mid_p in_n tail vss npn13G2 Nx=2                       $ same as xq1

* CASCODE
* The inputs sit one VBE below level 0, so without the cascode the off transistor would see
* 1.9 V VCE at the fast corner. Its bases go straight to vcc like a level-0 input.
xq3 clk_n vcc mid_n vss npn13G2 Nx=2                       $ same density as xq1
xq4 clk_p vcc mid_p vss npn13G2 Nx=2                       $ same as xq3

* LOADS
xrload1 vcc clk_n vss rppd w=4u l=1.58u b=0                $ 120 ohm, 300 mV at 2.5 mA
xrload2 vcc clk_p vss rppd w=4u l=1.58u b=0                $ same as xrload1

* BIAS
xmdiode ibias ibias vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ gm/ID 6 at 17 uA/um, ibias between 0.45 and 0.8 V (tables/nmos_gmid.csv)
xmtail tail ibias vss vss sg13_lv_nmos w=3u l=1u ng=1 m=50 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 50 copies of xmdiode, 2.5 mA

.ends outbuf
