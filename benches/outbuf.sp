outbuf bench: swing, base-collector bias, VCE and current of the output buffer alone

.include circuits/outbuf.sp

.param freq=3.2e9 period={1/freq}
.csparam period={period}
.csparam vcc_level={vcc}

* SUPPLIES
* The buffer has its own vcc source so that its current can be read apart from the driver.
vcc vcc 0 {vcc}
vcc_buffer vcc_buffer 0 {vcc}

* BIAS
* The bias core's output as the div bench shapes it: 50 uA at 27 C, proportional to absolute
* temperature and to the rppd sheet conductance of the corner.
.param ib_nominal={50u*260/rsh_rppd}
bib_buffer 0 ib_buffer i={ib_nominal}*(temper+273.15)/300.15
bib_tap 0 ib_tap i={ib_nominal}*(temper+273.15)/300.15

* RING OUTPUT
* The multiplexer output is driven through a copy of its 200 ohm load and tapped by a copy of
* its follower, so the buffer sees the tap's real level, edge and source impedance.
vring_p ring_p vcc pulse(-0.3 0 {period/2} 25p 25p {period/2-25p} {period})
vring_n ring_n vcc pulse(0 -0.3 {period/2} 25p 25p {period/2-25p} {period})
xring_p ring_p out_p 0 rppd w=4u l=2.8u b=0
xring_n ring_n out_n 0 rppd w=4u l=2.8u b=0
xtap_p vcc out_p tap_p 0 npn13G2 Nx=1
xtap_n vcc out_n tap_n 0 npn13G2 Nx=1
xdrop_p tap_p sink_p 0 rppd w=0.5u l=9.6u b=0
xdrop_n tap_n sink_n 0 rppd w=0.5u l=9.6u b=0
xtap_diode ib_tap ib_tap 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_p sink_p ib_tap 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_n sink_n ib_tap 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_tap_p tap_p 0 10f
cw_tap_n tap_n 0 10f

* BUFFER
xbuffer tap_p tap_n clk_p clk_n ib_buffer vcc_buffer 0 outbuf

* SERIALIZER CLOCK INPUT
* The loop deck loads each side with 50 fF.
cload_p clk_p 0 50f
cload_n clk_n 0 50f

.control
set num_threads=1
save all @q.xbuffer.xq1.qnpn13g2[vbe] @q.xbuffer.xq1.qnpn13g2[vbc] @q.xbuffer.xq2.qnpn13g2[vbe]
+ @q.xbuffer.xq2.qnpn13g2[vbc] @q.xbuffer.xq3.qnpn13g2[vbe] @q.xbuffer.xq3.qnpn13g2[vbc]
+ @q.xbuffer.xq4.qnpn13g2[vbe] @q.xbuffer.xq4.qnpn13g2[vbc] @q.xtap_p.qnpn13g2[vbe]
+ @q.xtap_p.qnpn13g2[vbc]

* 50 steps a period, 20 periods, judged over the last 10
let t_step = period/50
let t_stop = 20*period
let t_start = 10*period
tran $&t_step $&t_stop

* SWING AND LEVELS
* A failed measure keeps its old value, so each starts from a value that shows the failure.
let high = 0
let low = 0
let tap_high = 0
let base_avg = 0
let ibias_avg = 0
meas tran high max v(clk_p) from=$&t_start to=$&t_stop
meas tran low min v(clk_p) from=$&t_start to=$&t_stop
meas tran tap_high max v(tap_p) from=$&t_start to=$&t_stop
meas tran base_avg avg v(xbuffer.cbase) from=$&t_start to=$&t_stop
meas tran ibias_avg avg v(ib_buffer) from=$&t_start to=$&t_stop
let swing_mv = 1000*(high - low)
let drop_mv = 1000*(vcc_level - low)
let tap_below_vcc_mv = 1000*(vcc_level - tap_high)
let cascode_base_below_vcc_mv = 1000*(vcc_level - base_avg)
echo swing_mv = $&swing_mv
echo drop_mv = $&drop_mv
echo tap_below_vcc_mv = $&tap_below_vcc_mv
echo cascode_base_below_vcc_mv = $&cascode_base_below_vcc_mv
echo ibias_v = $&ibias_avg

* EDGE
* 20 to 80 % of the differential output, first rising edge of the judged window
let vout = v(clk_p) - v(clk_n)
let edge_low = -0.6*(high - low)
let edge_high = 0.6*(high - low)
let t_low = 0
let t_high = 0
meas tran t_low when vout=$&edge_low rise=1 from=$&t_start
meas tran t_high when vout=$&edge_high rise=1 from=$&t_start
let rise_ps = 1e12*(t_high - t_low)
echo rise_ps = $&rise_ps

* BASE-COLLECTOR BIAS AND VCE
* Internal junctions, as the loop bench reads them. The driver's follower is printed apart.
let vce_max_v = 0
let vbc_max_v = -10
let index = 0
foreach device xbuffer.xq1 xbuffer.xq2 xbuffer.xq3 xbuffer.xq4 xtap_p
  let index = index + 1
  let vbc = @q.{$device}.qnpn13g2[vbc]
  let vce = @q.{$device}.qnpn13g2[vbe] - vbc
  let vbc_one = 10
  let vce_one = 10
  meas tran vbc_one max vbc from=$&t_start to=$&t_stop
  meas tran vce_one max vce from=$&t_start to=$&t_stop
  echo vbc_max_v $device = $&vbc_one
  echo vce_max_v $device = $&vce_one
  if index le 4
    let vce_max_v = (vce_one gt vce_max_v) ? vce_one : vce_max_v
    let vbc_max_v = (vbc_one gt vbc_max_v) ? vbc_one : vbc_max_v
  end
end
echo vbc_max_v = $&vbc_max_v
echo vce_max_v = $&vce_max_v

* CURRENT
let supply_a = 0
meas tran supply_a avg i(vcc_buffer) from=$&t_start to=$&t_stop
let current_ma = -1000*supply_a
let power_mw = current_ma*vcc_level
echo current_ma = $&current_ma
echo power_mw = $&power_mw
.endc

.end
