div bench: prescaler, counter, converters and edge selector at every division ratio

* CASE
* top selects the fastest ring frequency of the corner, told apart by its vcc: the band ceiling
* of the ring bench (4.72 GHz typical, 5.94 GHz fast), and 4.0 GHz at the slow corner, above
* its ceiling of 3.78 GHz.
.param fast_ring={vcc > 2.6 ? 5.94e9 : (vcc < 2.45 ? 4.0e9 : 4.72e9)}
.param top=0 freq={top ? fast_ring : 3.6e9} period={1/freq}
.param ratio=14 program={ratio > 15 ? 1 : 0} swallow={ratio - 12 - 4*program}
.param s0_level={vdd*(swallow - 2*floor(swallow/2))}
.param s1_level={vdd*(floor(swallow/2) - 2*floor(swallow/4))}
.param s2_level={vdd*floor(swallow/4)}
.csparam fast_ring={fast_ring}

* SCHEDULE
* The supplies ramp up in 1 ns and the counter starts at release. The prescaler runs free
* while the counter is held, so the first select pulse comes N - 1 to N + 9 periods later.
* inject stays low through that first reference cycle, so its pulse must not appear, and arm
* drops half way through the second.
.param ramp=1n release=1.3n
.param inject_on={release + (1.5*ratio + 3)*period}
.param arm_off={release + (2.5*ratio + 3)*period}
.csparam release={release}

* SUPPLIES
* A latch has no single operating point, so the run starts from zero with uic and the
* supplies ramp up. Every other level hangs from its supply and follows the ramp. The 1 Gohm
* shunts give the solver a path at the follower emitters while the supplies are still low.
.option rshunt=1e9
vcc vcc 0 pwl(0 0 {ramp} {vcc})
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vcollector collector vcc -0.9

* BIAS
* The bias core needs far longer than this run to start, so each block gets an ideal current
* shaped like the core's output: 50 uA at 27 C, proportional to absolute temperature and to
* the rppd sheet conductance of the corner.
.param ib_nominal={50u*260/rsh_rppd}
bib_presc 0 ib_presc i={ib_nominal}*(temper+273.15)/300.15
bib_edge 0 ib_edge i={ib_nominal}*(temper+273.15)/300.15
bib_q 0 ib_q i={ib_nominal}*(temper+273.15)/300.15
bib_mode 0 ib_mode i={ib_nominal}*(temper+273.15)/300.15
bib_last 0 ib_last i={ib_nominal}*(temper+273.15)/300.15
bib_arm 0 ib_arm i={ib_nominal}*(temper+273.15)/300.15
bib_inject 0 ib_inject i={ib_nominal}*(temper+273.15)/300.15
bib_tap 0 ib_tap i={ib_nominal}*(temper+273.15)/300.15
* The bias nodes start near their diode voltage, because their mirror gates would take
* several nanoseconds to charge from zero.
.ic v(ib_presc)=0.56 v(ib_edge)=0.5 v(ib_q)=0.56 v(ib_mode)=0.56 v(ib_last)=0.56 v(ib_arm)=0.56 v(ib_inject)=0.56 v(ib_tap)=0.56

* RING OUTPUT
* The mux output node is driven through the 200 ohm of the ring load and tapped by a copy of
* the ring's own follower, so the tap carries its real delay and load. e(k) is a rising
* crossing of the output node, and the mux ring input switches one td before it.
vring_p ring_p vcc pulse(-0.3 0 {period/2} 25p 25p {period/2-25p} {period})
vring_n ring_n vcc pulse(0 -0.3 {period/2} 25p 25p {period/2-25p} {period})
rring_p ring_p out_p 200
rring_n ring_n out_n 200
xtap_p vcc out_p tap_p 0 npn13G2 Nx=1
xtap_n vcc out_n tap_n 0 npn13G2 Nx=1
xdrop_p tap_p sink_p 0 rppd w=0.5u l=9.6u b=0
xdrop_n tap_n sink_n 0 rppd w=0.5u l=9.6u b=0
xtap_diode ib_tap ib_tap 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_p sink_p ib_tap 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_n sink_n ib_tap 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The edge selector leaves the stage taps unconnected, so they sit at fixed levels.
vphase_high phase_high vcc -0.8
vphase_low phase_low vcc -1.1

* LOGIC INPUTS
vload load_in 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+50p} 0)
vm m_in 0 pwl(0 0 {ramp} {vdd*program})
vs0 s0_in 0 pwl(0 0 {ramp} {s0_level})
vs1 s1_in 0 pwl(0 0 {ramp} {s1_level})
vs2 s2_in 0 pwl(0 0 {ramp} {s2_level})
varm arm_in 0 pwl(0 0 {ramp} {vdd} {arm_off} {vdd} {arm_off+50p} 0)
vinject inject_in 0 pwl(0 0 {inject_on} 0 {inject_on+50p} {vdd})
rload load_in load 1k
rm m_in m 1k
rs0 s0_in s0 1k
rs1 s1_in s1 1k
rs2 s2_in s2 1k
rarm arm_in arm 1k
rinject inject_in inject 1k

* DIVIDER
xpresc tap_p tap_n mode_p mode_n q_p q_n ib_presc vcc 0 presc45
xq_conv q_p q_n q_cmos ib_q vcc vdd 0 cml2cmos
xcounter q_cmos load m s0 s1 s2 mode last last_five vdd 0 counter
xmode_conv mode mode_p mode_n ib_mode vcc vdd 0 cmos2cml
xlast_conv last last_p last_n ib_last vcc vdd 0 cmos2cml
xarm_conv arm arm_p arm_n ib_arm vcc vdd 0 cmos2cml lload=27.4u wbridge=0.5u lbridge=30.6u
+ ltop=28.2u wtail=2u wswitch=0.75u wreference=1.5u
xinject_conv inject inject_p inject_n ib_inject vcc vdd 0 cmos2cml lload=27.4u wbridge=0.5u
+ lbridge=30.6u ltop=28.2u wtail=2u wswitch=0.75u wreference=1.5u

* EDGE SELECTOR
xedge last_p last_n q_p q_n tap_p tap_n phase_high phase_low phase_high phase_low
+ phase_high phase_low arm_p arm_n inject_p inject_n sel_p sel_n e1_p e1_n e2_p e2_n ib_edge vcc 0
+ edge_sel

* LOADS
* Copies of the input stages that the signals drive in the loop: the multiplexer select pair,
* the output buffer on the tap, and the followers of the two cml2cmos that take e1 and e2.
xselect_p collector sel_p select_tail 0 npn13G2 Nx=1
xselect_n collector sel_n select_tail 0 npn13G2 Nx=1
iselect select_tail 0 1.43m
xbuffer_p collector tap_p buffer_tail 0 npn13G2 Nx=2
xbuffer_n collector tap_n buffer_tail 0 npn13G2 Nx=2
ibuffer buffer_tail 0 2.5m
xe1_follow_p vcc e1_p e1_level_p 0 npn13G2 Nx=1
xe1_follow_n vcc e1_n e1_level_n 0 npn13G2 Nx=1
xe1_divider_p e1_level_p 0 0 rppd w=1u l=35u b=0
xe1_divider_n e1_level_n 0 0 rppd w=1u l=35u b=0
xe2_follow_p vcc e2_p e2_level_p 0 npn13G2 Nx=1
xe2_follow_n vcc e2_n e2_level_n 0 npn13G2 Nx=1
xe2_divider_p e2_level_p 0 0 rppd w=1u l=35u b=0
xe2_divider_n e2_level_n 0 0 rppd w=1u l=35u b=0

* WIRE ESTIMATES
cw_sel_p sel_p 0 6f
cw_sel_n sel_n 0 6f
cw_tap_p tap_p 0 10f
cw_tap_n tap_n 0 10f
cw_q_p q_p 0 5f
cw_q_n q_n 0 5f
cw_e1_p e1_p 0 6f
cw_e1_n e1_n 0 6f
cw_e2_p e2_p 0 6f
cw_e2_n e2_n 0 6f

.control
set num_threads=1

let wrong_counts = 0
let misplaced = 0
let wrong_edges = 0
let cases = 0
let pulses = 0
let start_low = 100
let start_high = -100
let finish_low = 100
let finish_high = -100
let margin_td = 100
let vce_max_v = 0
let mos_max_v = 0

foreach top 0 1
  foreach ratio 14 15 16 17 18
    alterparam top=$top
    alterparam ratio=$ratio
    reset
    if $top = 1
      let f = fast_ring
    else
      let f = 3.6e9
    end
    let n = $ratio
    let t_stop = release + (3*n + 12)/f
    * 50 steps a period; with fewer the solver stalls now and then on a saturated latch.
    let t_step = 0.02/f
    tran $&t_step $&t_stop uic
    let cases = cases + 1

    * EDGE GRID
    let vout = v(out_p) - v(out_n)
    let ta = -1
    let tb = -1
    meas tran ta when vout=0 rise=4 > /dev/null
    meas tran tb when vout=0 rise=24 > /dev/null
    if ta lt 0 or tb lt 0
      echo case $top $ratio has no output edges
      let misplaced = misplaced + 10
    end
    let per = (tb - ta)/20
    let td = per/8
    let t_inject = release + (1.5*n + 3)/f
    let t_arm = release + (2.5*n + 3)/f
    let t_edges = release + 0.5*n/f

    * NO PULSE WHILE INJECT IS LOW
    let vsel = v(sel_p) - v(sel_n)
    let t_first = -1
    meas tran t_first when vsel=0 rise=1 > /dev/null
    if t_first gt 0 and t_first lt t_inject
      echo case $top $ratio has a select pulse while inject is low
      let misplaced = misplaced + 1
    end

    * SELECT PULSES
    * k indexes e(N), whose ring-input transition comes one td before it.
    let k_first = -1
    let k_last = -1
    let i = 1
    while i le 2
      let t_rise = -1
      let t_fall = -1
      meas tran t_rise when vsel=0 rise=$&i td=$&t_inject > /dev/null
      meas tran t_fall when vsel=0 fall=$&i td=$&t_inject > /dev/null
      if t_rise lt 0 or t_fall lt t_rise
        echo case $top $ratio select pulse $&i is missing
        let misplaced = misplaced + 1
      else
        let k = floor((0.5*(t_rise + t_fall) + td - ta)/per + 0.5)
        let base = ta + (k - 1)*per
        let start = (t_rise - base)/td
        let finish = (t_fall - base)/td
        let margin = start - 3.5
        let margin = (6.5 - start lt margin) ? 6.5 - start : margin
        let margin = (finish - 7.5 lt margin) ? finish - 7.5 : margin
        let margin = (10.5 - finish lt margin) ? 10.5 - finish : margin
        if margin lt 0
          let misplaced = misplaced + 1
        end
        let margin_td = (margin lt margin_td) ? margin : margin_td
        let start_low = (start lt start_low) ? start : start_low
        let start_high = (start gt start_high) ? start : start_high
        let finish_low = (finish lt finish_low) ? finish : finish_low
        let finish_high = (finish gt finish_high) ? finish : finish_high
        if k_last gt 0 and (k - k_last) ne n
          let wrong_counts = wrong_counts + 1
        end
        if k_first lt 0
          let k_first = k
        end
        let k_last = k
        let pulses = pulses + 1
        echo case $top $ratio select pulse $&i around e(N) $&k from $&start to $&finish td
      end
      let i = i + 1
    end

    * EDGE PAIRS
    * One pair each reference cycle, the first one while inject is still low. arm is high for
    * the first two. e2 is taken as the first rise after its e1: the e2 latches have no reset,
    * and one that powers up high gives a rise of its own before the first pair.
    let ve1 = v(e1_p) - v(e1_n)
    let ve2 = v(e2_p) - v(e2_n)
    let i = 1
    while i le 3
      let t_e1 = -1
      let t_e2 = -1
      meas tran t_e1 when ve1=0 rise=$&i td=$&t_edges > /dev/null
      if t_e1 gt 0
        meas tran t_e2 when ve2=0 rise=1 td=$&t_e1 > /dev/null
      end
      let k = k_first + (i - 2)*n
      let armed = (i lt 3) ? 1 : 0
      if t_e1 lt 0 or t_e2 lt 0 or k_first lt 0
        echo case $top $ratio edge pair $&i is missing
        let wrong_edges = wrong_edges + 1
      else
        let j1 = floor((t_e1 - ta)/per)
        let j2 = floor((t_e2 - ta)/per)
        if j1 ne (k - armed) or j2 ne (k + 1 - armed)
          let wrong_edges = wrong_edges + 1
        end
        echo case $top $ratio edge pair $&i on e($&j1) and e($&j2) for e(N) $&k arm $&armed
      end
      let i = i + 1
    end

    * LARGEST VCE
    * A collector on a load resistor is taken at vcc, which it reaches when its side is off.
    let settled = time gt t_inject
    let vce = 0*time
    foreach latch xedge.xfinal_master xedge.xfinal xedge.xshift1_master xedge.xshift1 xedge.xshift2_master xedge.xshift2 xedge.xe1_master xedge.xe1 xedge.xe2_master xedge.xe2
      let d = v(vcc) - v({$latch}.track)
      let vce = 0.5*(vce + d + abs(vce - d))
      let d = v(vcc) - v({$latch}.hold)
      let vce = 0.5*(vce + d + abs(vce - d))
      let d = v({$latch}.track) - v({$latch}.tail)
      let vce = 0.5*(vce + d + abs(vce - d))
      let d = v({$latch}.hold) - v({$latch}.tail)
      let vce = 0.5*(vce + d + abs(vce - d))
    end
    foreach latch master1 slave1 master2 slave2 master3 slave3
      let d = v(vcc) - v(xpresc.{$latch}_track)
      let vce = 0.5*(vce + d + abs(vce - d))
      let d = v(vcc) - v(xpresc.{$latch}_hold)
      let vce = 0.5*(vce + d + abs(vce - d))
      let d = v(xpresc.{$latch}_track) - v(xpresc.{$latch}_tail)
      let vce = 0.5*(vce + d + abs(vce - d))
      let d = v(xpresc.{$latch}_hold) - v(xpresc.{$latch}_tail)
      let vce = 0.5*(vce + d + abs(vce - d))
    end
    foreach node xedge.q_shifted_p xedge.q_shifted_n sel_p sel_n xedge.arm_shifted_p xedge.arm_shifted_n xq_conv.level_p xq_conv.level_n xedge.pulse_tail xedge.pick_final xedge.pick_shift
      let d = v(vcc) - v($node)
      let vce = 0.5*(vce + d + abs(vce - d))
    end
    foreach conv mode last arm inject
      let d = v({$conv}_p) - v(x{$conv}_conv.emitter_p)
      let vce = 0.5*(vce + d + abs(vce - d))
      let d = v({$conv}_n) - v(x{$conv}_conv.emitter_n)
      let vce = 0.5*(vce + d + abs(vce - d))
    end
    let high = 0.5*(v(xedge.clock_p) + v(xedge.clock_n) + abs(v(xedge.clock_p) - v(xedge.clock_n)))
    let d = high - v(xedge.buffer_tail)
    let vce = 0.5*(vce + d + abs(vce - d))
    let high = 0.5*(v(xedge.pick_final) + v(xedge.pick_shift) + abs(v(xedge.pick_final) - v(xedge.pick_shift)))
    let d = high - v(xedge.pick_tail)
    let vce = 0.5*(vce + d + abs(vce - d))
    let vce = vecmax(vce*settled)
    let vce_max_v = (vce gt vce_max_v) ? vce : vce_max_v

    * HIGHEST MOS DRAIN IN THE EDGE SELECTOR
    let drain = 0*time
    foreach node xedge.xfinal_master.tail xedge.xfinal.tail xedge.xshift1_master.tail xedge.xshift1.tail xedge.xshift2_master.tail xedge.xshift2.tail xedge.xe1_master.tail xedge.xe1.tail xedge.xe2_master.tail xedge.xe2.tail xedge.buffer_tail xedge.pulse_sink xedge.pick_tail
      let drain = 0.5*(drain + v($node) + abs(drain - v($node)))
    end
    let drain = vecmax(drain*settled)
    let mos_max_v = (drain gt mos_max_v) ? drain : mos_max_v
  end
end

let count_errors = wrong_counts + misplaced + wrong_edges
let fast_ring_ghz = fast_ring/1e9
let sel_start_min_td = start_low
let sel_start_max_td = start_high
let sel_end_min_td = finish_low
let sel_end_max_td = finish_high
let sel_margin_td = margin_td
echo cases = $&cases
echo pulses = $&pulses
echo wrong_counts = $&wrong_counts
echo misplaced = $&misplaced
echo wrong_edges = $&wrong_edges
echo fast_ring_ghz = $&fast_ring_ghz
echo count_errors = $&count_errors
echo sel_start_min_td = $&sel_start_min_td
echo sel_start_max_td = $&sel_start_max_td
echo sel_end_min_td = $&sel_end_min_td
echo sel_end_max_td = $&sel_end_max_td
echo sel_margin_td = $&sel_margin_td
echo vce_max_v = $&vce_max_v
echo mos_max_v = $&mos_max_v
.endc

.end
