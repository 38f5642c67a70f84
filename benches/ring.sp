ring bench: band range, overlap and fine step on the real tuning blocks

.include circuits/ring.sp

.param band=0 medium=0 fine=0 sweep=0
.param t1=1n t2=2n t3=3n t4=4n t5=5n t6=6n t7=7n

* SUPPLIES
* The ring has its own vcc source so that its power can be read apart from the bias core.
vcc vcc 0 {vcc}
vcc_ring vcc_ring 0 {vcc}
vdd vdd 0 {vdd}
vlatch latch 0 {vcc-0.9}
* The DACs take vdd as vdd_dac, because ngspice renames a node that shares its name with a
* parameter on an instance line as long as theirs.
vdac vdd vdd_dac 0

* RING
xring ref_p ref_n sel_p sel_n out_p out_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p
+ tap4_n band0 band1 band2 idp1 icc1 idp2 icc2 idp3 icc3 idp4 icc4 ib2 ib3 ib4 ib5 vcc_ring vdd 0
+ ring

* TUNING
xbias en itune idp1 icc1 idp2 icc2 idp3 icc3 idp4 icc4 ib_on0 ib_on1 ib0 ib1 ib2 ib3 ib4 ib5 ib6
+ ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17 vcc vdd 0 bias
xmedium m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23
+ m24 m25 m26 m27 m28 m29 m30 m31 m32 m33 m34 m35 m36 m37 m38 m39 m40 m41 m42 m43 m44 m45 m46
+ m47 m48 m49 m50 m51 m52 m53 m54 m55 m56 m57 m58 m59 m60 m61 m62 m63 m64 m65 m66 m67 m68 m69
+ m70 m71 m72 m73 m74 m75 m76 m77 m78 m79 m80 m81 m82 m83 m84 m85 m86 m87 m88 m89 m90 m91 m92
+ m93 m94 m95 m96 m97 m98 m99 m100 m101 m102 m103 m104 m105 m106 m107 m108 m109 m110 m111 m112
+ m113 m114 m115 m116 m117 m118 m119 m120 m121 m122 m123 m124 m125 m126 itune ib0 vdd_dac 0
+ dac_medium
xfine f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24
+ f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 itune ib1 vdd_dac 0 dac_fine

* UNUSED BIAS OUTPUTS
* Each resistor holds its output near the 0.6 V of the diode it feeds in the loop.
rload_ib_on0 ib_on0 0 12k
rload_ib_on1 ib_on1 0 12k
rload_ib6 ib6 0 12k
rload_ib7 ib7 0 12k
rload_ib8 ib8 0 12k
rload_ib9 ib9 0 12k
rload_ib10 ib10 0 12k
rload_ib11 ib11 0 12k
rload_ib12 ib12 0 12k
rload_ib13 ib13 0 12k
rload_ib14 ib14 0 12k
rload_ib15 ib15 0 12k
rload_ib16 ib16 0 12k
rload_ib17 ib17 0 12k

* TAP LOADS
* Each tap drives the clock pair of a CML latch. The multiplexer tap clocks the prescaler, the
* edge selector and the output buffer, so it carries three.
.subckt clock_pair in_p in_n latch
xq1 latch in_p tail 0 npn13G2 Nx=1
xq2 latch in_n tail 0 npn13G2 Nx=1
itail tail 0 0.5m
.ends clock_pair
xload1 tap1_p tap1_n latch clock_pair
xload2 tap2_p tap2_n latch clock_pair
xload3 tap3_p tap3_n latch clock_pair
xload4a tap4_p tap4_n latch clock_pair
xload4b tap4_p tap4_n latch clock_pair
xload4c tap4_p tap4_n latch clock_pair

* STATIC INPUTS
* The reference is held low. The select input passes it for the first 50 ps, which starts the
* ring from a defined state, and then rests at the level-1 low level (passes the ring).
vsel_p sel_p_src 0 pwl(0 {vcc-0.9} 40p {vcc-0.9} 60p {vcc-1.2})
vsel_n sel_n_src 0 pwl(0 {vcc-1.2} 40p {vcc-1.2} 60p {vcc-0.9})
rsel_p sel_p_src sel_p 200
rsel_n sel_n_src sel_n 200
vref_p ref_p_src 0 {vcc-0.3}
vref_n ref_n_src 0 {vcc}
rref_p ref_p_src ref_p 600
rref_n ref_n_src ref_n 600
ven en_src 0 {vdd}
ren en_src en 1k

* BAND AND DAC CODES
.subckt code_bit out params: code=0 index=0
vbit source 0 {code > index ? vdd : 0}
rbit source out 1k
.ends code_bit
* With sweep set, the band steps from 0 to 7 at t1 to t7 within one transient.
.param static0={vdd*(1-sweep)*(band-2*floor(band/2))}
.param static1={vdd*(1-sweep)*(floor(band/2)-2*floor(band/4))}
.param static2={vdd*(1-sweep)*floor(band/4)}
.param swept={vdd*sweep}
vband0 band0_src 0 pwl( 0 {static0} {t1-10p} {static0} {t1+10p} {static0+swept} {t2-10p}
+ {static0+swept} {t2+10p} {static0} {t3-10p} {static0} {t3+10p} {static0+swept} {t4-10p}
+ {static0+swept} {t4+10p} {static0} {t5-10p} {static0} {t5+10p} {static0+swept} {t6-10p}
+ {static0+swept} {t6+10p} {static0} {t7-10p} {static0} {t7+10p} {static0+swept})
rband0 band0_src band0 1k
vband1 band1_src 0 pwl( 0 {static1} {t1-10p} {static1} {t1+10p} {static1} {t2-10p} {static1}
+ {t2+10p} {static1+swept} {t3-10p} {static1+swept} {t3+10p} {static1+swept} {t4-10p}
+ {static1+swept} {t4+10p} {static1} {t5-10p} {static1} {t5+10p} {static1} {t6-10p} {static1}
+ {t6+10p} {static1+swept} {t7-10p} {static1+swept} {t7+10p} {static1+swept})
rband1 band1_src band1 1k
vband2 band2_src 0 pwl( 0 {static2} {t1-10p} {static2} {t1+10p} {static2} {t2-10p} {static2}
+ {t2+10p} {static2} {t3-10p} {static2} {t3+10p} {static2} {t4-10p} {static2} {t4+10p}
+ {static2+swept} {t5-10p} {static2+swept} {t5+10p} {static2+swept} {t6-10p} {static2+swept}
+ {t6+10p} {static2+swept} {t7-10p} {static2+swept} {t7+10p} {static2+swept})
rband2 band2_src band2 1k
xm0 m0 code_bit code={medium} index=0
xm1 m1 code_bit code={medium} index=1
xm2 m2 code_bit code={medium} index=2
xm3 m3 code_bit code={medium} index=3
xm4 m4 code_bit code={medium} index=4
xm5 m5 code_bit code={medium} index=5
xm6 m6 code_bit code={medium} index=6
xm7 m7 code_bit code={medium} index=7
xm8 m8 code_bit code={medium} index=8
xm9 m9 code_bit code={medium} index=9
xm10 m10 code_bit code={medium} index=10
xm11 m11 code_bit code={medium} index=11
xm12 m12 code_bit code={medium} index=12
xm13 m13 code_bit code={medium} index=13
xm14 m14 code_bit code={medium} index=14
xm15 m15 code_bit code={medium} index=15
xm16 m16 code_bit code={medium} index=16
xm17 m17 code_bit code={medium} index=17
xm18 m18 code_bit code={medium} index=18
xm19 m19 code_bit code={medium} index=19
xm20 m20 code_bit code={medium} index=20
xm21 m21 code_bit code={medium} index=21
xm22 m22 code_bit code={medium} index=22
xm23 m23 code_bit code={medium} index=23
xm24 m24 code_bit code={medium} index=24
xm25 m25 code_bit code={medium} index=25
xm26 m26 code_bit code={medium} index=26
xm27 m27 code_bit code={medium} index=27
xm28 m28 code_bit code={medium} index=28
xm29 m29 code_bit code={medium} index=29
xm30 m30 code_bit code={medium} index=30
xm31 m31 code_bit code={medium} index=31
xm32 m32 code_bit code={medium} index=32
xm33 m33 code_bit code={medium} index=33
xm34 m34 code_bit code={medium} index=34
xm35 m35 code_bit code={medium} index=35
xm36 m36 code_bit code={medium} index=36
xm37 m37 code_bit code={medium} index=37
xm38 m38 code_bit code={medium} index=38
xm39 m39 code_bit code={medium} index=39
xm40 m40 code_bit code={medium} index=40
xm41 m41 code_bit code={medium} index=41
xm42 m42 code_bit code={medium} index=42
xm43 m43 code_bit code={medium} index=43
xm44 m44 code_bit code={medium} index=44
xm45 m45 code_bit code={medium} index=45
xm46 m46 code_bit code={medium} index=46
xm47 m47 code_bit code={medium} index=47
xm48 m48 code_bit code={medium} index=48
xm49 m49 code_bit code={medium} index=49
xm50 m50 code_bit code={medium} index=50
xm51 m51 code_bit code={medium} index=51
xm52 m52 code_bit code={medium} index=52
xm53 m53 code_bit code={medium} index=53
xm54 m54 code_bit code={medium} index=54
xm55 m55 code_bit code={medium} index=55
xm56 m56 code_bit code={medium} index=56
xm57 m57 code_bit code={medium} index=57
xm58 m58 code_bit code={medium} index=58
xm59 m59 code_bit code={medium} index=59
xm60 m60 code_bit code={medium} index=60
xm61 m61 code_bit code={medium} index=61
xm62 m62 code_bit code={medium} index=62
xm63 m63 code_bit code={medium} index=63
xm64 m64 code_bit code={medium} index=64
xm65 m65 code_bit code={medium} index=65
xm66 m66 code_bit code={medium} index=66
xm67 m67 code_bit code={medium} index=67
xm68 m68 code_bit code={medium} index=68
xm69 m69 code_bit code={medium} index=69
xm70 m70 code_bit code={medium} index=70
xm71 m71 code_bit code={medium} index=71
xm72 m72 code_bit code={medium} index=72
xm73 m73 code_bit code={medium} index=73
xm74 m74 code_bit code={medium} index=74
xm75 m75 code_bit code={medium} index=75
xm76 m76 code_bit code={medium} index=76
xm77 m77 code_bit code={medium} index=77
xm78 m78 code_bit code={medium} index=78
xm79 m79 code_bit code={medium} index=79
xm80 m80 code_bit code={medium} index=80
xm81 m81 code_bit code={medium} index=81
xm82 m82 code_bit code={medium} index=82
xm83 m83 code_bit code={medium} index=83
xm84 m84 code_bit code={medium} index=84
xm85 m85 code_bit code={medium} index=85
xm86 m86 code_bit code={medium} index=86
xm87 m87 code_bit code={medium} index=87
xm88 m88 code_bit code={medium} index=88
xm89 m89 code_bit code={medium} index=89
xm90 m90 code_bit code={medium} index=90
xm91 m91 code_bit code={medium} index=91
xm92 m92 code_bit code={medium} index=92
xm93 m93 code_bit code={medium} index=93
xm94 m94 code_bit code={medium} index=94
xm95 m95 code_bit code={medium} index=95
xm96 m96 code_bit code={medium} index=96
xm97 m97 code_bit code={medium} index=97
xm98 m98 code_bit code={medium} index=98
xm99 m99 code_bit code={medium} index=99
xm100 m100 code_bit code={medium} index=100
xm101 m101 code_bit code={medium} index=101
xm102 m102 code_bit code={medium} index=102
xm103 m103 code_bit code={medium} index=103
xm104 m104 code_bit code={medium} index=104
xm105 m105 code_bit code={medium} index=105
xm106 m106 code_bit code={medium} index=106
xm107 m107 code_bit code={medium} index=107
xm108 m108 code_bit code={medium} index=108
xm109 m109 code_bit code={medium} index=109
xm110 m110 code_bit code={medium} index=110
xm111 m111 code_bit code={medium} index=111
xm112 m112 code_bit code={medium} index=112
xm113 m113 code_bit code={medium} index=113
xm114 m114 code_bit code={medium} index=114
xm115 m115 code_bit code={medium} index=115
xm116 m116 code_bit code={medium} index=116
xm117 m117 code_bit code={medium} index=117
xm118 m118 code_bit code={medium} index=118
xm119 m119 code_bit code={medium} index=119
xm120 m120 code_bit code={medium} index=120
xm121 m121 code_bit code={medium} index=121
xm122 m122 code_bit code={medium} index=122
xm123 m123 code_bit code={medium} index=123
xm124 m124 code_bit code={medium} index=124
xm125 m125 code_bit code={medium} index=125
xm126 m126 code_bit code={medium} index=126
xf0 f0 code_bit code={fine} index=0
xf1 f1 code_bit code={fine} index=1
xf2 f2 code_bit code={fine} index=2
xf3 f3 code_bit code={fine} index=3
xf4 f4 code_bit code={fine} index=4
xf5 f5 code_bit code={fine} index=5
xf6 f6 code_bit code={fine} index=6
xf7 f7 code_bit code={fine} index=7
xf8 f8 code_bit code={fine} index=8
xf9 f9 code_bit code={fine} index=9
xf10 f10 code_bit code={fine} index=10
xf11 f11 code_bit code={fine} index=11
xf12 f12 code_bit code={fine} index=12
xf13 f13 code_bit code={fine} index=13
xf14 f14 code_bit code={fine} index=14
xf15 f15 code_bit code={fine} index=15
xf16 f16 code_bit code={fine} index=16
xf17 f17 code_bit code={fine} index=17
xf18 f18 code_bit code={fine} index=18
xf19 f19 code_bit code={fine} index=19
xf20 f20 code_bit code={fine} index=20
xf21 f21 code_bit code={fine} index=21
xf22 f22 code_bit code={fine} index=22
xf23 f23 code_bit code={fine} index=23
xf24 f24 code_bit code={fine} index=24
xf25 f25 code_bit code={fine} index=25
xf26 f26 code_bit code={fine} index=26
xf27 f27 code_bit code={fine} index=27
xf28 f28 code_bit code={fine} index=28
xf29 f29 code_bit code={fine} index=29
xf30 f30 code_bit code={fine} index=30
xf31 f31 code_bit code={fine} index=31
xf32 f32 code_bit code={fine} index=32
xf33 f33 code_bit code={fine} index=33
xf34 f34 code_bit code={fine} index=34
xf35 f35 code_bit code={fine} index=35
xf36 f36 code_bit code={fine} index=36
xf37 f37 code_bit code={fine} index=37
xf38 f38 code_bit code={fine} index=38
xf39 f39 code_bit code={fine} index=39
xf40 f40 code_bit code={fine} index=40
xf41 f41 code_bit code={fine} index=41
xf42 f42 code_bit code={fine} index=42
xf43 f43 code_bit code={fine} index=43
xf44 f44 code_bit code={fine} index=44
xf45 f45 code_bit code={fine} index=45
xf46 f46 code_bit code={fine} index=46
xf47 f47 code_bit code={fine} index=47
xf48 f48 code_bit code={fine} index=48
xf49 f49 code_bit code={fine} index=49
xf50 f50 code_bit code={fine} index=50
xf51 f51 code_bit code={fine} index=51
xf52 f52 code_bit code={fine} index=52
xf53 f53 code_bit code={fine} index=53
xf54 f54 code_bit code={fine} index=54
xf55 f55 code_bit code={fine} index=55
xf56 f56 code_bit code={fine} index=56
xf57 f57 code_bit code={fine} index=57
xf58 f58 code_bit code={fine} index=58
xf59 f59 code_bit code={fine} index=59
xf60 f60 code_bit code={fine} index=60
xf61 f61 code_bit code={fine} index=61
xf62 f62 code_bit code={fine} index=62

.control
option trtol=1
let failures = 0
let vce_max = 0
let mos_max = 0
let power_mw = -1
let periods = vector(6) * 0
let fast_ends = vector(8) * 0
let slow_ends = vector(8) * 0

* The model of the period only sizes each transient: period_guess(band, medium) is
* scale * (210 ps + 10.7 ps * band) * (1 + 0.64 * medium / 127), with scale set by the first run.
let scale = 1.3

* FINE RUNS
* Pairs of runs with the same start, so that settling and step errors cancel in the differences.
* The slowest band at the top of the medium DAC is where the period is most sensitive.
set run_band   = ( 3 3 3 7 7 7 )
set run_medium = ( 60 60 62 125 125 127 )
set run_fine   = ( 0 63 0 0 63 0 )
foreach run 1 2 3 4 5 6
  set band = $run_band[$run]
  set medium = $run_medium[$run]
  set fine = $run_fine[$run]
  alterparam sweep = 0
  alterparam band = $band
  alterparam medium = $medium
  alterparam fine = $fine
  reset

* Eight periods after a start-up of six
  let period_guess = const.scale * (210e-12 + 10.7e-12*$band) * (1 + 0.64*$medium/127)
  let tstop = 16 * period_guess
  let tmax = period_guess / 60
  tran 0.1p $&tstop 0 $&tmax
  let diff = v(out_p) - v(out_n)
  let t_start = -1
  let t_end = -1
  meas tran t_start when diff=0 rise=6
  meas tran t_end when diff=0 rise=14
  if t_start < 0 or t_end <= t_start
    echo ring bench: no period at band $band medium $medium fine $fine
    let const.failures = const.failures + 1
    let period = 0
  else
    let period = (t_end - t_start) / 8 * 1e12
  end
  let const.periods[$run - 1] = period
  if $run = 1
    let const.scale = 1.06 * period / 315.2
  end

  if $run = 1
    let power = -i(vcc_ring) * v(vcc_ring)
    let power_run = -1
    if t_end > 0
      meas tran power_run avg power from=$&t_start to=$&t_end
    end
    let const.power_mw = power_run * 1e3
  end

  echo ring run $run: band $band medium $medium fine $fine period $&period ps
  destroy all
end

* BAND SWEEPS
* One transient for each end of the DAC range, the band stepping from 0 to 7. Each band is
* given fifteen guessed periods and measured over eight of them after a start-up of five.
set sweep_medium = ( 0 127 )
set sweep_fine = ( 0 63 )
foreach sweep 1 2
  set medium = $sweep_medium[$sweep]
  set fine = $sweep_fine[$sweep]
  let starts = vector(9) * 0
  let guesses = vector(8) * 0
  foreach band 0 1 2 3 4 5 6 7
    let guesses[$band] = const.scale * (210e-12 + 10.7e-12*$band) * (1 + 0.64*$medium/127)
    let starts[$band + 1] = starts[$band] + 15 * guesses[$band]
  end
  alterparam sweep = 1
  alterparam medium = $medium
  alterparam fine = $fine
  foreach band 1 2 3 4 5 6 7
    let start = starts[$band]
    alterparam t$band = $&start
  end
  reset

  let tstop = starts[8]
  let tmax = vecmin(guesses) / 60
  tran 0.1p $&tstop 0 $&tmax
  let diff = v(out_p) - v(out_n)

  foreach band 0 1 2 3 4 5 6 7
    let t_window = starts[$band] + 5 * guesses[$band]
    let t_start = -1
    let t_end = -1
    meas tran t_start when diff=0 rise=1 from=$&t_window
    meas tran t_end when diff=0 rise=9 from=$&t_window
    if t_start < 0 or t_end <= t_start or t_end > starts[$band + 1]
      echo ring bench: no period at band $band medium $medium fine $fine
      let const.failures = const.failures + 1
      let period = 0
    else
      let period = (t_end - t_start) / 8 * 1e12
    end
    if $sweep = 1
      let const.fast_ends[$band] = period
    else
      let const.slow_ends[$band] = period
    end
    echo ring sweep $sweep: band $band medium $medium fine $fine period $&period ps
  end

* Largest npn VCE
  let vce = v(xring.n1_n) - v(xring.xstage1.t1)
  let e = v(xring.n1_p) - v(xring.xstage1.t1)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.n1_n) - v(xring.xstage1.e3)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.n1_p) - v(xring.xstage1.e4)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.xstage1.t1) - v(xring.xstage1.s1)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.xstage1.t2) - v(xring.xstage1.s2)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(vcc_ring) - v(tap1_p)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(vcc_ring) - v(tap1_n)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.n2_n) - v(xring.xstage2.t1)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.n2_p) - v(xring.xstage2.t1)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.n2_n) - v(xring.xstage2.e3)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.n2_p) - v(xring.xstage2.e4)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.xstage2.t1) - v(xring.xstage2.s1)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.xstage2.t2) - v(xring.xstage2.s2)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(vcc_ring) - v(tap2_p)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(vcc_ring) - v(tap2_n)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.n3_n) - v(xring.xstage3.t1)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.n3_p) - v(xring.xstage3.t1)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.n3_n) - v(xring.xstage3.e3)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.n3_p) - v(xring.xstage3.e4)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.xstage3.t1) - v(xring.xstage3.s1)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.xstage3.t2) - v(xring.xstage3.s2)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(vcc_ring) - v(tap3_p)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(vcc_ring) - v(tap3_n)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(out_n) - v(xring.xmux.ring_tail)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(out_p) - v(xring.xmux.ring_tail)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(out_n) - v(xring.xmux.ref_tail)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(out_p) - v(xring.xmux.ref_tail)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.xmux.ring_tail) - v(xring.xmux.s1)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.xmux.ref_tail) - v(xring.xmux.s1)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(out_n) - v(xring.xmux.e7)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(out_p) - v(xring.xmux.e8)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(xring.xmux.t2) - v(xring.xmux.s2)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(vcc_ring) - v(tap4_p)
  let vce = 0.5*(vce + e + abs(vce - e))
  let e = v(vcc_ring) - v(tap4_n)
  let vce = 0.5*(vce + e + abs(vce - e))

* Highest tail and tap sink drain (source and bulk at vss)
  let mos = v(xring.xstage1.s1)
  let e = v(xring.xstage1.s2)
  let mos = 0.5*(mos + e + abs(mos - e))
  let e = v(xring.xstage1.sink_p)
  let mos = 0.5*(mos + e + abs(mos - e))
  let e = v(xring.xstage1.sink_n)
  let mos = 0.5*(mos + e + abs(mos - e))
  let e = v(xring.xstage2.s1)
  let mos = 0.5*(mos + e + abs(mos - e))
  let e = v(xring.xstage2.s2)
  let mos = 0.5*(mos + e + abs(mos - e))
  let e = v(xring.xstage2.sink_p)
  let mos = 0.5*(mos + e + abs(mos - e))
  let e = v(xring.xstage2.sink_n)
  let mos = 0.5*(mos + e + abs(mos - e))
  let e = v(xring.xstage3.s1)
  let mos = 0.5*(mos + e + abs(mos - e))
  let e = v(xring.xstage3.s2)
  let mos = 0.5*(mos + e + abs(mos - e))
  let e = v(xring.xstage3.sink_p)
  let mos = 0.5*(mos + e + abs(mos - e))
  let e = v(xring.xstage3.sink_n)
  let mos = 0.5*(mos + e + abs(mos - e))
  let e = v(xring.xmux.s1)
  let mos = 0.5*(mos + e + abs(mos - e))
  let e = v(xring.xmux.s2)
  let mos = 0.5*(mos + e + abs(mos - e))
  let e = v(xring.xmux.sink_p)
  let mos = 0.5*(mos + e + abs(mos - e))
  let e = v(xring.xmux.sink_n)
  let mos = 0.5*(mos + e + abs(mos - e))
  let t_window = 5 * guesses[0]
  let vce_run = -1
  let mos_run = -1
  meas tran vce_run max vce from=$&t_window
  meas tran mos_run max mos from=$&t_window
  if vce_run < 0 or mos_run < 0
    let const.failures = const.failures + 1
  end
  if vce_run > const.vce_max
    let const.vce_max = vce_run
  end
  if mos_run > const.mos_max
    let const.mos_max = mos_run
  end
  destroy all
end

* FIGURES
if failures > 0 or power_mw < 0
  echo ring bench: $&failures measurements failed, figures withheld
else
  let fmax_ghz = 1e3 / fast_ends[0]
  let fmin_ghz = 1e3 / slow_ends[7]
  let overlap_pct = 1e3
  foreach band 0 1 2 3 4 5 6
    let overlap = 100 * (slow_ends[$band] / fast_ends[$band + 1] - 1)
    if overlap < overlap_pct
      let overlap_pct = overlap
    end
  end

* Fine range over two medium steps, so that the curvature of the period cancels
  let span_middle = 2 * (periods[1] - periods[0]) / (periods[2] - periods[0])
  let span_slow = 2 * (periods[4] - periods[3]) / (periods[5] - periods[3])
  let fine_span_medium = span_slow
  if span_middle < span_slow
    let fine_span_medium = span_middle
  end
  let fine_step_ps = (periods[4] - periods[3]) / 63
  let medium_step_ps = (periods[2] - periods[0]) / 2
  let fine_step_middle_ps = (periods[1] - periods[0]) / 63

  echo fmin_ghz = $&fmin_ghz
  echo fmax_ghz = $&fmax_ghz
  echo overlap_pct = $&overlap_pct
  echo fine_step_ps = $&fine_step_ps
  echo fine_span_medium = $&fine_span_medium
  echo vce_max_v = $&vce_max
  echo mos_max_v = $&mos_max
  let middle_period_ps = periods[0]
  echo middle_period_ps = $&middle_period_ps
  echo medium_step_ps = $&medium_step_ps
  echo fine_step_middle_ps = $&fine_step_middle_ps
  echo power_mw = $&power_mw
  foreach band 0 1 2 3 4 5 6 7
    let fast_end = 1e3 / fast_ends[$band]
    let slow_end = 1e3 / slow_ends[$band]
    echo band{$band}_fmax_ghz = $&fast_end
    echo band{$band}_fmin_ghz = $&slow_end
  end
end
.endc

.end
