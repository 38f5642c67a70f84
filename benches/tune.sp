tune bench: bias, dac_medium and dac_fine into stage loads

.include circuits/bias.sp
.include circuits/dac_medium.sp
.include circuits/dac_fine.sp

.subckt thermometer_bit out code vdd k=0
bbit level 0 v = V(code) > {k}+0.5 ? V(vdd) : 0
rsource level out 50k
.ends thermometer_bit

* SUPPLIES AND ENABLE
vvdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vvcc vcc 0 dc {vcc} pwl(0 0 1u {vcc})
ven en_source 0 dc {vdd} pwl(0 0 1.5u 0 1.50005u {vdd})
ren en_source en 1k

* CODES
vmedium medium_code 0 dc 64 pwl(0 64 2.2u 64 2.20002u 65 2.6u 65 2.60002u 66 3.2u 66 3.20002u 98 3.4u 98 3.40002u 97)
vfine fine_code 0 dc 32 pwl(0 32 2.0u 32 2.00002u 33 2.4u 33 2.40002u 63 2.6u 63 2.60002u 32 2.8u 32 2.80002u 0 3.0u 0 3.00002u 1)

* DEVICES UNDER TEST
xbias en itune idp1 icc1 idp2 icc2 idp3 icc3 idp4 icc4 ib_on0 ib_on1 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7
+ ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17 vcc vdd 0 bias
xmedium medium0 medium1 medium2 medium3 medium4 medium5 medium6 medium7 medium8 medium9 medium10
+ medium11 medium12 medium13 medium14 medium15 medium16 medium17 medium18 medium19 medium20 medium21
+ medium22 medium23 medium24 medium25 medium26 medium27 medium28 medium29 medium30 medium31 medium32
+ medium33 medium34 medium35 medium36 medium37 medium38 medium39 medium40 medium41 medium42 medium43
+ medium44 medium45 medium46 medium47 medium48 medium49 medium50 medium51 medium52 medium53 medium54
+ medium55 medium56 medium57 medium58 medium59 medium60 medium61 medium62 medium63 medium64 medium65
+ medium66 medium67 medium68 medium69 medium70 medium71 medium72 medium73 medium74 medium75 medium76
+ medium77 medium78 medium79 medium80 medium81 medium82 medium83 medium84 medium85 medium86 medium87
+ medium88 medium89 medium90 medium91 medium92 medium93 medium94 medium95 medium96 medium97 medium98
+ medium99 medium100 medium101 medium102 medium103 medium104 medium105 medium106 medium107 medium108
+ medium109 medium110 medium111 medium112 medium113 medium114 medium115 medium116 medium117
+ medium118 medium119 medium120 medium121 medium122 medium123 medium124 medium125 medium126 itune_dac
+ ib0 vdd 0 dac_medium
xfine fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28
+ fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42
+ fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56
+ fine57 fine58 fine59 fine60 fine61 fine62 itune_dac ib1 vdd 0 dac_fine

* The ammeter reads the DACs' share of itune.
vmitune itune itune_dac 0

* STAGE LOADS
* copies of the ring stage's tuning diodes
vmidp1 idp1 idp1_load 0
xload_idp1 idp1_load idp1_load 0 0 sg13_lv_nmos w=7.5u l=0.5u as=2.55p ad=2.55p ps=15.68u pd=15.68u
vmicc1 icc1 icc1_load 0
xload_icc1 icc1_load icc1_load 0 0 sg13_lv_nmos w=7.5u l=0.5u as=2.55p ad=2.55p ps=15.68u pd=15.68u
vmidp2 idp2 idp2_load 0
xload_idp2 idp2_load idp2_load 0 0 sg13_lv_nmos w=7.5u l=0.5u as=2.55p ad=2.55p ps=15.68u pd=15.68u
vmicc2 icc2 icc2_load 0
xload_icc2 icc2_load icc2_load 0 0 sg13_lv_nmos w=7.5u l=0.5u as=2.55p ad=2.55p ps=15.68u pd=15.68u
vmidp3 idp3 idp3_load 0
xload_idp3 idp3_load idp3_load 0 0 sg13_lv_nmos w=7.5u l=0.5u as=2.55p ad=2.55p ps=15.68u pd=15.68u
vmicc3 icc3 icc3_load 0
xload_icc3 icc3_load icc3_load 0 0 sg13_lv_nmos w=7.5u l=0.5u as=2.55p ad=2.55p ps=15.68u pd=15.68u
vmidp4 idp4 idp4_load 0
xload_idp4 idp4_load idp4_load 0 0 sg13_lv_nmos w=7.5u l=0.5u as=2.55p ad=2.55p ps=15.68u pd=15.68u
vmicc4 icc4 icc4_load 0
xload_icc4 icc4_load icc4_load 0 0 sg13_lv_nmos w=7.5u l=0.5u as=2.55p ad=2.55p ps=15.68u pd=15.68u

* BIAS LOADS
* copies of the ring stage's ibias diode; ib0 and ib1 feed the DACs, as in the ring bench and the top level
vmib_on0 ib_on0 ib_on0_load 0
xload_ib_on0 ib_on0_load ib_on0_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmib_on1 ib_on1 ib_on1_load 0
xload_ib_on1 ib_on1_load ib_on1_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmib2 ib2 ib2_load 0
xload_ib2 ib2_load ib2_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmib3 ib3 ib3_load 0
xload_ib3 ib3_load ib3_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmib4 ib4 ib4_load 0
xload_ib4 ib4_load ib4_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmib5 ib5 ib5_load 0
xload_ib5 ib5_load ib5_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmib6 ib6 ib6_load 0
xload_ib6 ib6_load ib6_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmib7 ib7 ib7_load 0
xload_ib7 ib7_load ib7_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmib8 ib8 ib8_load 0
xload_ib8 ib8_load ib8_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmib9 ib9 ib9_load 0
xload_ib9 ib9_load ib9_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmib10 ib10 ib10_load 0
xload_ib10 ib10_load ib10_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmib11 ib11 ib11_load 0
xload_ib11 ib11_load ib11_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmib12 ib12 ib12_load 0
xload_ib12 ib12_load ib12_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmib13 ib13 ib13_load 0
xload_ib13 ib13_load ib13_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmib14 ib14 ib14_load 0
xload_ib14 ib14_load ib14_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmib15 ib15 ib15_load 0
xload_ib15 ib15_load ib15_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmib16 ib16 ib16_load 0
xload_ib16 ib16_load ib16_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmib17 ib17 ib17_load 0
xload_ib17 ib17_load ib17_load 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* THERMOMETER INPUTS
xdrive_medium0 medium0 medium_code vdd thermometer_bit k=0
xdrive_medium1 medium1 medium_code vdd thermometer_bit k=1
xdrive_medium2 medium2 medium_code vdd thermometer_bit k=2
xdrive_medium3 medium3 medium_code vdd thermometer_bit k=3
xdrive_medium4 medium4 medium_code vdd thermometer_bit k=4
xdrive_medium5 medium5 medium_code vdd thermometer_bit k=5
xdrive_medium6 medium6 medium_code vdd thermometer_bit k=6
xdrive_medium7 medium7 medium_code vdd thermometer_bit k=7
xdrive_medium8 medium8 medium_code vdd thermometer_bit k=8
xdrive_medium9 medium9 medium_code vdd thermometer_bit k=9
xdrive_medium10 medium10 medium_code vdd thermometer_bit k=10
xdrive_medium11 medium11 medium_code vdd thermometer_bit k=11
xdrive_medium12 medium12 medium_code vdd thermometer_bit k=12
xdrive_medium13 medium13 medium_code vdd thermometer_bit k=13
xdrive_medium14 medium14 medium_code vdd thermometer_bit k=14
xdrive_medium15 medium15 medium_code vdd thermometer_bit k=15
xdrive_medium16 medium16 medium_code vdd thermometer_bit k=16
xdrive_medium17 medium17 medium_code vdd thermometer_bit k=17
xdrive_medium18 medium18 medium_code vdd thermometer_bit k=18
xdrive_medium19 medium19 medium_code vdd thermometer_bit k=19
xdrive_medium20 medium20 medium_code vdd thermometer_bit k=20
xdrive_medium21 medium21 medium_code vdd thermometer_bit k=21
xdrive_medium22 medium22 medium_code vdd thermometer_bit k=22
xdrive_medium23 medium23 medium_code vdd thermometer_bit k=23
xdrive_medium24 medium24 medium_code vdd thermometer_bit k=24
xdrive_medium25 medium25 medium_code vdd thermometer_bit k=25
xdrive_medium26 medium26 medium_code vdd thermometer_bit k=26
xdrive_medium27 medium27 medium_code vdd thermometer_bit k=27
xdrive_medium28 medium28 medium_code vdd thermometer_bit k=28
xdrive_medium29 medium29 medium_code vdd thermometer_bit k=29
xdrive_medium30 medium30 medium_code vdd thermometer_bit k=30
xdrive_medium31 medium31 medium_code vdd thermometer_bit k=31
xdrive_medium32 medium32 medium_code vdd thermometer_bit k=32
xdrive_medium33 medium33 medium_code vdd thermometer_bit k=33
xdrive_medium34 medium34 medium_code vdd thermometer_bit k=34
xdrive_medium35 medium35 medium_code vdd thermometer_bit k=35
xdrive_medium36 medium36 medium_code vdd thermometer_bit k=36
xdrive_medium37 medium37 medium_code vdd thermometer_bit k=37
xdrive_medium38 medium38 medium_code vdd thermometer_bit k=38
xdrive_medium39 medium39 medium_code vdd thermometer_bit k=39
xdrive_medium40 medium40 medium_code vdd thermometer_bit k=40
xdrive_medium41 medium41 medium_code vdd thermometer_bit k=41
xdrive_medium42 medium42 medium_code vdd thermometer_bit k=42
xdrive_medium43 medium43 medium_code vdd thermometer_bit k=43
xdrive_medium44 medium44 medium_code vdd thermometer_bit k=44
xdrive_medium45 medium45 medium_code vdd thermometer_bit k=45
xdrive_medium46 medium46 medium_code vdd thermometer_bit k=46
xdrive_medium47 medium47 medium_code vdd thermometer_bit k=47
xdrive_medium48 medium48 medium_code vdd thermometer_bit k=48
xdrive_medium49 medium49 medium_code vdd thermometer_bit k=49
xdrive_medium50 medium50 medium_code vdd thermometer_bit k=50
xdrive_medium51 medium51 medium_code vdd thermometer_bit k=51
xdrive_medium52 medium52 medium_code vdd thermometer_bit k=52
xdrive_medium53 medium53 medium_code vdd thermometer_bit k=53
xdrive_medium54 medium54 medium_code vdd thermometer_bit k=54
xdrive_medium55 medium55 medium_code vdd thermometer_bit k=55
xdrive_medium56 medium56 medium_code vdd thermometer_bit k=56
xdrive_medium57 medium57 medium_code vdd thermometer_bit k=57
xdrive_medium58 medium58 medium_code vdd thermometer_bit k=58
xdrive_medium59 medium59 medium_code vdd thermometer_bit k=59
xdrive_medium60 medium60 medium_code vdd thermometer_bit k=60
xdrive_medium61 medium61 medium_code vdd thermometer_bit k=61
xdrive_medium62 medium62 medium_code vdd thermometer_bit k=62
xdrive_medium63 medium63 medium_code vdd thermometer_bit k=63
xdrive_medium64 medium64 medium_code vdd thermometer_bit k=64
xdrive_medium65 medium65 medium_code vdd thermometer_bit k=65
xdrive_medium66 medium66 medium_code vdd thermometer_bit k=66
xdrive_medium67 medium67 medium_code vdd thermometer_bit k=67
xdrive_medium68 medium68 medium_code vdd thermometer_bit k=68
xdrive_medium69 medium69 medium_code vdd thermometer_bit k=69
xdrive_medium70 medium70 medium_code vdd thermometer_bit k=70
xdrive_medium71 medium71 medium_code vdd thermometer_bit k=71
xdrive_medium72 medium72 medium_code vdd thermometer_bit k=72
xdrive_medium73 medium73 medium_code vdd thermometer_bit k=73
xdrive_medium74 medium74 medium_code vdd thermometer_bit k=74
xdrive_medium75 medium75 medium_code vdd thermometer_bit k=75
xdrive_medium76 medium76 medium_code vdd thermometer_bit k=76
xdrive_medium77 medium77 medium_code vdd thermometer_bit k=77
xdrive_medium78 medium78 medium_code vdd thermometer_bit k=78
xdrive_medium79 medium79 medium_code vdd thermometer_bit k=79
xdrive_medium80 medium80 medium_code vdd thermometer_bit k=80
xdrive_medium81 medium81 medium_code vdd thermometer_bit k=81
xdrive_medium82 medium82 medium_code vdd thermometer_bit k=82
xdrive_medium83 medium83 medium_code vdd thermometer_bit k=83
xdrive_medium84 medium84 medium_code vdd thermometer_bit k=84
xdrive_medium85 medium85 medium_code vdd thermometer_bit k=85
xdrive_medium86 medium86 medium_code vdd thermometer_bit k=86
xdrive_medium87 medium87 medium_code vdd thermometer_bit k=87
xdrive_medium88 medium88 medium_code vdd thermometer_bit k=88
xdrive_medium89 medium89 medium_code vdd thermometer_bit k=89
xdrive_medium90 medium90 medium_code vdd thermometer_bit k=90
xdrive_medium91 medium91 medium_code vdd thermometer_bit k=91
xdrive_medium92 medium92 medium_code vdd thermometer_bit k=92
xdrive_medium93 medium93 medium_code vdd thermometer_bit k=93
xdrive_medium94 medium94 medium_code vdd thermometer_bit k=94
xdrive_medium95 medium95 medium_code vdd thermometer_bit k=95
xdrive_medium96 medium96 medium_code vdd thermometer_bit k=96
xdrive_medium97 medium97 medium_code vdd thermometer_bit k=97
xdrive_medium98 medium98 medium_code vdd thermometer_bit k=98
xdrive_medium99 medium99 medium_code vdd thermometer_bit k=99
xdrive_medium100 medium100 medium_code vdd thermometer_bit k=100
xdrive_medium101 medium101 medium_code vdd thermometer_bit k=101
xdrive_medium102 medium102 medium_code vdd thermometer_bit k=102
xdrive_medium103 medium103 medium_code vdd thermometer_bit k=103
xdrive_medium104 medium104 medium_code vdd thermometer_bit k=104
xdrive_medium105 medium105 medium_code vdd thermometer_bit k=105
xdrive_medium106 medium106 medium_code vdd thermometer_bit k=106
xdrive_medium107 medium107 medium_code vdd thermometer_bit k=107
xdrive_medium108 medium108 medium_code vdd thermometer_bit k=108
xdrive_medium109 medium109 medium_code vdd thermometer_bit k=109
xdrive_medium110 medium110 medium_code vdd thermometer_bit k=110
xdrive_medium111 medium111 medium_code vdd thermometer_bit k=111
xdrive_medium112 medium112 medium_code vdd thermometer_bit k=112
xdrive_medium113 medium113 medium_code vdd thermometer_bit k=113
xdrive_medium114 medium114 medium_code vdd thermometer_bit k=114
xdrive_medium115 medium115 medium_code vdd thermometer_bit k=115
xdrive_medium116 medium116 medium_code vdd thermometer_bit k=116
xdrive_medium117 medium117 medium_code vdd thermometer_bit k=117
xdrive_medium118 medium118 medium_code vdd thermometer_bit k=118
xdrive_medium119 medium119 medium_code vdd thermometer_bit k=119
xdrive_medium120 medium120 medium_code vdd thermometer_bit k=120
xdrive_medium121 medium121 medium_code vdd thermometer_bit k=121
xdrive_medium122 medium122 medium_code vdd thermometer_bit k=122
xdrive_medium123 medium123 medium_code vdd thermometer_bit k=123
xdrive_medium124 medium124 medium_code vdd thermometer_bit k=124
xdrive_medium125 medium125 medium_code vdd thermometer_bit k=125
xdrive_medium126 medium126 medium_code vdd thermometer_bit k=126
xdrive_fine0 fine0 fine_code vdd thermometer_bit k=0
xdrive_fine1 fine1 fine_code vdd thermometer_bit k=1
xdrive_fine2 fine2 fine_code vdd thermometer_bit k=2
xdrive_fine3 fine3 fine_code vdd thermometer_bit k=3
xdrive_fine4 fine4 fine_code vdd thermometer_bit k=4
xdrive_fine5 fine5 fine_code vdd thermometer_bit k=5
xdrive_fine6 fine6 fine_code vdd thermometer_bit k=6
xdrive_fine7 fine7 fine_code vdd thermometer_bit k=7
xdrive_fine8 fine8 fine_code vdd thermometer_bit k=8
xdrive_fine9 fine9 fine_code vdd thermometer_bit k=9
xdrive_fine10 fine10 fine_code vdd thermometer_bit k=10
xdrive_fine11 fine11 fine_code vdd thermometer_bit k=11
xdrive_fine12 fine12 fine_code vdd thermometer_bit k=12
xdrive_fine13 fine13 fine_code vdd thermometer_bit k=13
xdrive_fine14 fine14 fine_code vdd thermometer_bit k=14
xdrive_fine15 fine15 fine_code vdd thermometer_bit k=15
xdrive_fine16 fine16 fine_code vdd thermometer_bit k=16
xdrive_fine17 fine17 fine_code vdd thermometer_bit k=17
xdrive_fine18 fine18 fine_code vdd thermometer_bit k=18
xdrive_fine19 fine19 fine_code vdd thermometer_bit k=19
xdrive_fine20 fine20 fine_code vdd thermometer_bit k=20
xdrive_fine21 fine21 fine_code vdd thermometer_bit k=21
xdrive_fine22 fine22 fine_code vdd thermometer_bit k=22
xdrive_fine23 fine23 fine_code vdd thermometer_bit k=23
xdrive_fine24 fine24 fine_code vdd thermometer_bit k=24
xdrive_fine25 fine25 fine_code vdd thermometer_bit k=25
xdrive_fine26 fine26 fine_code vdd thermometer_bit k=26
xdrive_fine27 fine27 fine_code vdd thermometer_bit k=27
xdrive_fine28 fine28 fine_code vdd thermometer_bit k=28
xdrive_fine29 fine29 fine_code vdd thermometer_bit k=29
xdrive_fine30 fine30 fine_code vdd thermometer_bit k=30
xdrive_fine31 fine31 fine_code vdd thermometer_bit k=31
xdrive_fine32 fine32 fine_code vdd thermometer_bit k=32
xdrive_fine33 fine33 fine_code vdd thermometer_bit k=33
xdrive_fine34 fine34 fine_code vdd thermometer_bit k=34
xdrive_fine35 fine35 fine_code vdd thermometer_bit k=35
xdrive_fine36 fine36 fine_code vdd thermometer_bit k=36
xdrive_fine37 fine37 fine_code vdd thermometer_bit k=37
xdrive_fine38 fine38 fine_code vdd thermometer_bit k=38
xdrive_fine39 fine39 fine_code vdd thermometer_bit k=39
xdrive_fine40 fine40 fine_code vdd thermometer_bit k=40
xdrive_fine41 fine41 fine_code vdd thermometer_bit k=41
xdrive_fine42 fine42 fine_code vdd thermometer_bit k=42
xdrive_fine43 fine43 fine_code vdd thermometer_bit k=43
xdrive_fine44 fine44 fine_code vdd thermometer_bit k=44
xdrive_fine45 fine45 fine_code vdd thermometer_bit k=45
xdrive_fine46 fine46 fine_code vdd thermometer_bit k=46
xdrive_fine47 fine47 fine_code vdd thermometer_bit k=47
xdrive_fine48 fine48 fine_code vdd thermometer_bit k=48
xdrive_fine49 fine49 fine_code vdd thermometer_bit k=49
xdrive_fine50 fine50 fine_code vdd thermometer_bit k=50
xdrive_fine51 fine51 fine_code vdd thermometer_bit k=51
xdrive_fine52 fine52 fine_code vdd thermometer_bit k=52
xdrive_fine53 fine53 fine_code vdd thermometer_bit k=53
xdrive_fine54 fine54 fine_code vdd thermometer_bit k=54
xdrive_fine55 fine55 fine_code vdd thermometer_bit k=55
xdrive_fine56 fine56 fine_code vdd thermometer_bit k=56
xdrive_fine57 fine57 fine_code vdd thermometer_bit k=57
xdrive_fine58 fine58 fine_code vdd thermometer_bit k=58
xdrive_fine59 fine59 fine_code vdd thermometer_bit k=59
xdrive_fine60 fine60 fine_code vdd thermometer_bit k=60
xdrive_fine61 fine61 fine_code vdd thermometer_bit k=61
xdrive_fine62 fine62 fine_code vdd thermometer_bit k=62

.control
set num_threads=1
define max2(a, b) (a + b + abs(a - b)) / 2

* OPERATING POINT
op
let ib_ua = i(vmib2) * 1e6
let ib_on_ua = i(vmib_on0) * 1e6
let ib_all = vector(18)
let ib_all[0] = i(vmib_on0)
let ib_all[1] = i(vmib_on1)
let ib_all[2] = i(vmib16)
let ib_all[3] = i(vmib17)
let ib_all[4] = i(vmib2)
let ib_all[5] = i(vmib3)
let ib_all[6] = i(vmib4)
let ib_all[7] = i(vmib5)
let ib_all[8] = i(vmib6)
let ib_all[9] = i(vmib7)
let ib_all[10] = i(vmib8)
let ib_all[11] = i(vmib9)
let ib_all[12] = i(vmib10)
let ib_all[13] = i(vmib11)
let ib_all[14] = i(vmib12)
let ib_all[15] = i(vmib13)
let ib_all[16] = i(vmib14)
let ib_all[17] = i(vmib15)
let ib_spread_pct = (vecmax(ib_all) - vecmin(ib_all)) / mean(ib_all) * 100
let icc_ua = i(vmicc1) * 1e6
let idp_ua = i(vmidp1) * 1e6
let dac_port_v = v(ib0)
let itune_v = v(itune)
let vce_q1 = v(xbias.vb) - v(xbias.emit)
let vce_q2 = v(xbias.pg2) - v(xbias.emit2)
let vce_max_v = max2(vce_q1, vce_q2)
let mos_top = max2(v(vcc) - v(xbias.pm), v(vcc) - v(xbias.pg1))
let mos_cascode = max2(max2(v(xbias.pm) - v(xbias.vb), v(xbias.pg1) - v(xbias.pg2)), abs(v(xbias.pg2) - v(xbias.vb)))
let mos_start = max2(abs(v(vdd) - v(xbias.vb)), abs(v(xbias.gst) - v(xbias.vb)))
let mos_max_v = max2(max2(mos_top, mos_cascode), mos_start)
print ib_ua ib_on_ua ib_spread_pct icc_ua idp_ua dac_port_v itune_v vce_max_v mos_max_v
let vdd_ma = -i(vvdd) * 1e3
let vcc_ma = -i(vvcc) * 1e3
print vdd_ma vcc_ma

* MEDIUM CODE AT FINE 32
dc vmedium 0 127 1
let icc = i(vmicc1)
let total = icc + i(vmidp1)
let step = icc[1,127] - icc[0,126]
let medium_step_ua = mean(step) * 1e6
let medium_step_min = vecmin(step) / mean(step)
let medium_step_max = vecmax(step) / mean(step)
let medium_monotonic = vecmin(step) gt 0
let icc_medium0_ua = icc[0] * 1e6
let icc_medium127_ua = icc[127] * 1e6
let sum_medium_pct = (vecmax(total) - vecmin(total)) / mean(total) * 100
set medium_step = $&medium_step_ua
set sum_medium = $&sum_medium_pct
print medium_step_ua medium_step_min medium_step_max medium_monotonic icc_medium0_ua icc_medium127_ua sum_medium_pct

* FINE CODE AT MEDIUM 64
dc vfine 0 63 1
let icc = i(vmicc1)
let total = icc + i(vmidp1)
let step = icc[1,63] - icc[0,62]
let medium_step = $medium_step * 1e-6
let fine_span_medium = (icc[63] - icc[0]) / medium_step
let fine_step_max_medium = vecmax(step) / medium_step
let fine_step_min_medium = vecmin(step) / medium_step
let fine_monotonic = vecmin(step) gt 0
let sum_fine_pct = (vecmax(total) - vecmin(total)) / mean(total) * 100
let sum_pct = max2(sum_fine_pct, $sum_medium)
let sum_ua = mean(total) * 1e6
let fine_step_ua = mean(step) * 1e6
set fine_step = $&fine_step_ua
print fine_step_ua fine_span_medium fine_step_max_medium fine_step_min_medium fine_monotonic sum_fine_pct sum_pct sum_ua

* START-UP, ENABLE AND CODE STEPS
* Gear avoids the point-to-point ringing that trap leaves on the stepped gate nodes.
option method=gear reltol=1e-5 abstol=1e-14
tran 0.1n 3.6u 0 1n
meas tran on_final find i(vmib_on0) at=1.45u
meas tran icc_final find i(vmicc1) at=1.95u
let on_level = 0.9 * on_final
let icc_level = 0.9 * icc_final
meas tran on_time when i(vmib_on0)=$&on_level rise=1
meas tran icc_time when i(vmicc1)=$&icc_level rise=1 from=1.5u
meas tran off_icc max i(vmicc1) from=1.3u to=1.49u
meas tran off_idp max i(vmidp1) from=1.3u to=1.49u
meas tran off_ib max i(vmib2) from=1.3u to=1.49u
let start_us = on_time * 1e6
let enable_ns = (icc_time - 1.5u) * 1e9
let disabled_ua = max2(max2(off_icc, off_idp), off_ib) * 1e6
print start_us enable_ns disabled_ua

* SETTLING AFTER ENABLE
* Every gated output and the DACs' share of itune must stay within 1 % of its mean over
* 1.90 to 1.99 us. A failed meas keeps its old value, so each result is preset to -1 and
* settle_en_ns is printed only when all of them came out.
let en_level = 0.5 * v(vdd)[length(time) - 1]
let en_time = -1
meas tran en_time when v(en)=$&en_level rise=1 from=1.4u
let settle_en = 0
let en_measured = en_time gt 1.5u
foreach port icc1 icc2 icc3 icc4 idp1 idp2 idp3 idp4 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17 itune
  let final_en = -1
  meas tran final_en avg i(vm$port) from=1.90u to=1.99u
  let en_measured = en_measured + (final_en gt 0)
  let late = (time gt en_time) * (time lt 1.99u) * (abs(i(vm$port) - final_en) gt 0.01 * final_en)
  let settle_en = max2(settle_en, vecmax(late * time) - en_time)
end
let settle_en_ports = en_measured
print settle_en_ports
if settle_en_ports = 26
  let settle_en_ns = max2(settle_en, 0) * 1e9
  print settle_en_ns
end
* A step has settled once icc stays within half a fine step of its final value.
let tolerance = 0.5e-6 * $fine_step
let settle_max_ns = 0
meas tran final_fine avg i(vmicc1) from=2.15u to=2.19u
let late = (time gt 2.0u) * (time lt 2.19u) * (abs(i(vmicc1) - final_fine) gt tolerance)
let settle_fine_ns = max2(vecmax(late * time) - 2.0u, 0) * 1e9
let settle_max_ns = max2(settle_max_ns, settle_fine_ns)
print settle_fine_ns
meas tran final_medium avg i(vmicc1) from=2.35u to=2.39u
let late = (time gt 2.2u) * (time lt 2.39u) * (abs(i(vmicc1) - final_medium) gt tolerance)
let settle_medium_ns = max2(vecmax(late * time) - 2.2u, 0) * 1e9
let settle_max_ns = max2(settle_max_ns, settle_medium_ns)
print settle_medium_ns
meas tran final_fine_jump avg i(vmicc1) from=2.55u to=2.59u
let late = (time gt 2.4u) * (time lt 2.59u) * (abs(i(vmicc1) - final_fine_jump) gt tolerance)
let settle_fine_jump_ns = max2(vecmax(late * time) - 2.4u, 0) * 1e9
let settle_max_ns = max2(settle_max_ns, settle_fine_jump_ns)
print settle_fine_jump_ns
meas tran final_carry avg i(vmicc1) from=2.75u to=2.79u
let late = (time gt 2.6u) * (time lt 2.79u) * (abs(i(vmicc1) - final_carry) gt tolerance)
let settle_carry_ns = max2(vecmax(late * time) - 2.6u, 0) * 1e9
let settle_max_ns = max2(settle_max_ns, settle_carry_ns)
print settle_carry_ns
meas tran final_fine_down avg i(vmicc1) from=2.95u to=2.99u
let late = (time gt 2.8u) * (time lt 2.99u) * (abs(i(vmicc1) - final_fine_down) gt tolerance)
let settle_fine_down_ns = max2(vecmax(late * time) - 2.8u, 0) * 1e9
let settle_max_ns = max2(settle_max_ns, settle_fine_down_ns)
print settle_fine_down_ns
meas tran final_fine_from_zero avg i(vmicc1) from=3.15u to=3.19u
let late = (time gt 3.0u) * (time lt 3.19u) * (abs(i(vmicc1) - final_fine_from_zero) gt tolerance)
let settle_fine_from_zero_ns = max2(vecmax(late * time) - 3.0u, 0) * 1e9
let settle_max_ns = max2(settle_max_ns, settle_fine_from_zero_ns)
print settle_fine_from_zero_ns
meas tran final_medium_jump avg i(vmicc1) from=3.35u to=3.39u
let late = (time gt 3.2u) * (time lt 3.39u) * (abs(i(vmicc1) - final_medium_jump) gt tolerance)
let settle_medium_jump_ns = max2(vecmax(late * time) - 3.2u, 0) * 1e9
let settle_max_ns = max2(settle_max_ns, settle_medium_jump_ns)
print settle_medium_jump_ns
meas tran final_medium_down avg i(vmicc1) from=3.55u to=3.59u
let late = (time gt 3.4u) * (time lt 3.59u) * (abs(i(vmicc1) - final_medium_down) gt tolerance)
let settle_medium_down_ns = max2(vecmax(late * time) - 3.4u, 0) * 1e9
let settle_max_ns = max2(settle_max_ns, settle_medium_down_ns)
print settle_medium_down_ns
print settle_max_ns

* TEMPERATURE
option temp=-40
op
let ib_ua_m40 = i(vmib2) * 1e6
let icc_ua_m40 = i(vmicc1) * 1e6
let idp_ua_m40 = i(vmidp1) * 1e6
let vce_q1 = v(xbias.vb) - v(xbias.emit)
let vce_q2 = v(xbias.pg2) - v(xbias.emit2)
let vce_max_v = max2(vce_q1, vce_q2)
let mos_top = max2(v(vcc) - v(xbias.pm), v(vcc) - v(xbias.pg1))
let mos_cascode = max2(max2(v(xbias.pm) - v(xbias.vb), v(xbias.pg1) - v(xbias.pg2)), abs(v(xbias.pg2) - v(xbias.vb)))
let mos_start = max2(abs(v(vdd) - v(xbias.vb)), abs(v(xbias.gst) - v(xbias.vb)))
let mos_max_v = max2(max2(mos_top, mos_cascode), mos_start)
let vce_max_v_m40 = vce_max_v
let mos_max_v_m40 = mos_max_v
print ib_ua_m40 icc_ua_m40 idp_ua_m40 vce_max_v_m40 mos_max_v_m40
set ib_m40 = $&ib_ua_m40
option temp=27
op
let ib_ua_27 = i(vmib2) * 1e6
let icc_ua_27 = i(vmicc1) * 1e6
let idp_ua_27 = i(vmidp1) * 1e6
let vce_q1 = v(xbias.vb) - v(xbias.emit)
let vce_q2 = v(xbias.pg2) - v(xbias.emit2)
let vce_max_v = max2(vce_q1, vce_q2)
let mos_top = max2(v(vcc) - v(xbias.pm), v(vcc) - v(xbias.pg1))
let mos_cascode = max2(max2(v(xbias.pm) - v(xbias.vb), v(xbias.pg1) - v(xbias.pg2)), abs(v(xbias.pg2) - v(xbias.vb)))
let mos_start = max2(abs(v(vdd) - v(xbias.vb)), abs(v(xbias.gst) - v(xbias.vb)))
let mos_max_v = max2(max2(mos_top, mos_cascode), mos_start)
let vce_max_v_27 = vce_max_v
let mos_max_v_27 = mos_max_v
print ib_ua_27 icc_ua_27 idp_ua_27 vce_max_v_27 mos_max_v_27
set ib_27 = $&ib_ua_27
option temp=125
op
let ib_ua_125 = i(vmib2) * 1e6
let icc_ua_125 = i(vmicc1) * 1e6
let idp_ua_125 = i(vmidp1) * 1e6
let vce_q1 = v(xbias.vb) - v(xbias.emit)
let vce_q2 = v(xbias.pg2) - v(xbias.emit2)
let vce_max_v = max2(vce_q1, vce_q2)
let mos_top = max2(v(vcc) - v(xbias.pm), v(vcc) - v(xbias.pg1))
let mos_cascode = max2(max2(v(xbias.pm) - v(xbias.vb), v(xbias.pg1) - v(xbias.pg2)), abs(v(xbias.pg2) - v(xbias.vb)))
let mos_start = max2(abs(v(vdd) - v(xbias.vb)), abs(v(xbias.gst) - v(xbias.vb)))
let mos_max_v = max2(max2(mos_top, mos_cascode), mos_start)
let vce_max_v_125 = vce_max_v
let mos_max_v_125 = mos_max_v
print ib_ua_125 icc_ua_125 idp_ua_125 vce_max_v_125 mos_max_v_125
set ib_125 = $&ib_ua_125
let ptat_ratio = $ib_125 / $ib_m40
print ptat_ratio
.endc
.end
