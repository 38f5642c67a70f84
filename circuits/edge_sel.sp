.subckt edge_sel_latch data_p data_n open_p open_n out_p out_n bias vcc vss lload=5.63u wtail=6u ngtail=2

* LOADS
xload_p vcc out_p vss rppd w=0.5u l={lload} b=0      $ lload sets 0.3 V of swing at the tail current
xload_n vcc out_n vss rppd w=0.5u l={lload} b=0      $ same as xload_p

* DATA, HOLD AND CLOCK PAIRS
xdata_p out_n data_p track vss npn13G2 Nx=1          $ smallest emitter, 0.1 to 0.4 mA gives fT 96 to 220 GHz (tables/npn_ic.csv)
xdata_n out_p data_n track vss npn13G2 Nx=1          $ same as xdata_p
xhold_p out_n out_p hold vss npn13G2 Nx=1            $ same as xdata_p
xhold_n out_p out_n hold vss npn13G2 Nx=1            $ same as xdata_p
xtrack track open_p tail vss npn13G2 Nx=1            $ same as xdata_p
xstore hold open_n tail vss npn13G2 Nx=1             $ same as xdata_p

* TAIL
xtail tail bias vss vss sg13_lv_nmos w={wtail} l=0.5u ng={ngtail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*wtail+ngtail*0.68u} pd={2*wtail+ngtail*0.68u}   $ one 3 um finger per 50 uA, as the bias diode

cw_p out_p vss 3f                                    $ wire estimate
cw_n out_n vss 3f                                    $ wire estimate

.ends edge_sel_latch

.subckt edge_sel last_p last_n q_p q_n ck_p ck_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ arm_p arm_n inj_p inj_n sel_p sel_n e1_p e1_n e2_p e2_n ibias vcc vss

* The count starts from the prescaler edge that opens a reference cycle, and e(N) is the second
* output edge after it. The modulus of the final prescaler cycle never enters the count, so the
* cell takes no five-cycle flag. The select flop runs on ck itself, which leaves ph1 to ph3
* unconnected.

* BIAS
xbias ibias ibias vss vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ 17 uA/um, gm/ID 8 and port near 0.5 V (tables/nmos_gmid.csv)

* CLOCK BUFFER
* The buffer loads hang one diode drop below vcc, so its outputs come out at level 1 with no
* followers and track VBE as the ring taps do.
xbuffer_p clock_n ck_p buffer_tail vss npn13G2 Nx=1                                             $ one pair on the ring tap instead of six
xbuffer_n clock_p ck_n buffer_tail vss npn13G2 Nx=1                                             $ same as xbuffer_p
xbuffer_tail buffer_tail ibias vss vss sg13_lv_nmos w=21u l=0.5u ng=7 as=7.14p ad=7.14p ps=46.8u pd=46.8u   $ 0.38 mA, its 790 ohm loads drive six clock pairs
xshift vcc vcc shift vss npn13G2 Nx=1                                                           $ diode at 0.38 mA, VBE 0.84 V (tables/npn_ic.csv)
xclock_load_p shift clock_p vss rppd w=0.5u l=1.28u b=0                                         $ 790 ohm, 0.3 V at 0.38 mA
xclock_load_n shift clock_n vss rppd w=0.5u l=1.28u b=0                                         $ same as xclock_load_p
cw_clock_p clock_p vss 10f                                                                      $ wire estimate
cw_clock_n clock_n vss 10f                                                                      $ wire estimate

* PRESCALER LEVEL SHIFT
xq_follow_p vcc q_p q_shifted_p vss npn13G2 Nx=1                                               $ 70 uA is plenty for four clock pairs switching once a prescaler cycle
xq_follow_n vcc q_n q_shifted_n vss npn13G2 Nx=1                                               $ same as xq_follow_p
xq_sink_p q_shifted_p vss vss rppd w=0.5u l=46u b=0                                             $ 23 kohm, 70 uA at 1.65 V
xq_sink_n q_shifted_n vss vss rppd w=0.5u l=46u b=0                                             $ same as xq_sink_p

* FINAL PRESCALER CYCLE
* final is high during the final prescaler cycle, so its falling edge marks the prescaler edge
* that opens the next reference cycle.
xfinal_master last_p last_n q_shifted_n q_shifted_p final_master_p final_master_n ibias vcc vss edge_sel_latch lload=5.63u wtail=6u ngtail=2   $ 0.1 mA, 3 kohm, a whole prescaler cycle of setup
xfinal final_master_p final_master_n q_shifted_p q_shifted_n final_p final_n ibias vcc vss edge_sel_latch lload=5.63u wtail=6u ngtail=2         $ 0.1 mA, 3 kohm, lands mid-period for the chain

* SHIFT CHAIN
xshift1_master final_n final_p clock_n clock_p shift1_master_p shift1_master_n ibias vcc vss edge_sel_latch lload=2.68u wtail=12u ngtail=4   $ 0.2 mA, 1.5 kohm
xshift1 shift1_master_p shift1_master_n clock_p clock_n shift1_p shift1_n ibias vcc vss edge_sel_latch lload=2.68u wtail=12u ngtail=4         $ 0.2 mA, 1.5 kohm, a stiff drive keeps the select latches fast
xshift2_master shift1_p shift1_n ck_n ck_p shift2_master_p shift2_master_n ibias vcc vss edge_sel_latch lload=1.2u wtail=24u ngtail=8       $ 0.4 mA, 750 ohm, keeps the select pulse early enough at the slow corner
xshift2 shift2_master_p shift2_master_n ck_p ck_n shift2_p shift2_n ibias vcc vss edge_sel_latch lload=1.2u wtail=24u ngtail=8               $ same as xshift2_master

* SELECT PULSE
* The master of shift2 rises half a period before the slave, and the gate passes the master
* until the slave follows, so the pulse lasts half a period whatever the latch delay.
* The gate compares single-ended inputs with the midpoint of shift2, which sits half a swing
* below vcc whatever the bias does. The capacitor holds it through the kick of the gate's
* own tail.
xthreshold_p shift2_p threshold vss rppd w=0.5u l=59u b=0                                       $ 30 kohm, 5 uA from the slave
xthreshold_n shift2_n threshold vss rppd w=0.5u l=59u b=0                                       $ same as xthreshold_p
xhold_threshold vcc threshold cap_cmim w=8u l=8u                                                $ 96 fF, a 1.5 fC kick moves it 15 mV
xpulse_open pulse_p shift2_master_n pulse_tail vss npn13G2 Nx=1                                $ 0.4 mA, fT 220 GHz
xpulse_close pulse_p shift2_p pulse_tail vss npn13G2 Nx=1                                      $ same as xpulse_open
xpulse_inject pulse_p inj_n pulse_tail vss npn13G2 Nx=1                                        $ same as xpulse_open
xpulse_ref pulse_n threshold pulse_tail vss npn13G2 Nx=1                                       $ same as xpulse_open
xpulse_load_p vcc pulse_p vss rppd w=0.5u l=1.2u b=0                                           $ 750 ohm, 0.3 V at 0.4 mA
xpulse_load_n vcc pulse_n vss rppd w=0.5u l=1.2u b=0                                           $ same as xpulse_load_p
xpulse_drop pulse_tail pulse_sink vss rppd w=0.5u l=3u b=0                                      $ 1.66 kohm, drops 0.7 V so the sink stays under 1.32 V
xpulse_sink pulse_sink ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=8 as=8.16p ad=8.16p ps=53.4u pd=53.4u    $ eight fingers, 0.4 mA
xsel_follow_p vcc pulse_p sel_p vss npn13G2 Nx=1                                               $ 0.15 mA, 8 ps into the select pair
xsel_follow_n vcc pulse_n sel_n vss npn13G2 Nx=1                                               $ same as xsel_follow_p
xsel_sink_p sel_p vss vss rppd w=0.5u l=21u b=0                                                 $ 10.8 kohm, 0.15 mA at 1.65 V
xsel_sink_n sel_n vss vss rppd w=0.5u l=21u b=0                                                 $ same as xsel_sink_p
cw_sel_p sel_p vss 3f                                                                           $ wire estimate
cw_sel_n sel_n vss 3f                                                                           $ wire estimate

* EDGE PAIR
* capture rises one period before shift1 while arm is high, so e1 and e2 take e(N-1) and e(N)
* instead of e(N) and e(N+1). Both edges come from flops on one clock, so the choice never
* moves them against the clock.
xarm_follow_p vcc arm_p arm_shifted_p vss npn13G2 Nx=1                                         $ static input, 50 uA
xarm_follow_n vcc arm_n arm_shifted_n vss npn13G2 Nx=1                                         $ same as xarm_follow_p
xarm_sink_p arm_shifted_p vss vss rppd w=0.5u l=64u b=0                                         $ 32 kohm, 50 uA at 1.65 V
xarm_sink_n arm_shifted_n vss vss rppd w=0.5u l=64u b=0                                         $ same as xarm_sink_p
xpick_final_p capture_n final_n pick_final vss npn13G2 Nx=1                                    $ 0.1 mA, setup path only
xpick_final_n capture_p final_p pick_final vss npn13G2 Nx=1                                    $ same as xpick_final_p
xpick_shift_p capture_n shift1_p pick_shift vss npn13G2 Nx=1                                   $ same as xpick_final_p
xpick_shift_n capture_p shift1_n pick_shift vss npn13G2 Nx=1                                   $ same as xpick_final_p
xpick_arm pick_final arm_shifted_p pick_tail vss npn13G2 Nx=1                                  $ same as xpick_final_p
xpick_idle pick_shift arm_shifted_n pick_tail vss npn13G2 Nx=1                                 $ same as xpick_final_p
xpick_tail pick_tail ibias vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=2.04p ps=13.4u pd=13.4u   $ two fingers, 0.1 mA
xcapture_load_p vcc capture_p vss rppd w=0.5u l=5.63u b=0                                       $ 3 kohm, 0.3 V at 0.1 mA
xcapture_load_n vcc capture_n vss rppd w=0.5u l=5.63u b=0                                       $ same as xcapture_load_p
xe1_master capture_p capture_n clock_n clock_p e1_master_p e1_master_n ibias vcc vss edge_sel_latch lload=5.63u wtail=6u ngtail=2   $ 0.1 mA, 3 kohm, its delay is common to e1 and e2
xe1 e1_master_p e1_master_n clock_p clock_n e1_p e1_n ibias vcc vss edge_sel_latch lload=5.63u wtail=6u ngtail=2                     $ same as xe1_master
xe2_master e1_p e1_n clock_n clock_p e2_master_p e2_master_n ibias vcc vss edge_sel_latch lload=5.63u wtail=6u ngtail=2               $ same as xe1_master
xe2 e2_master_p e2_master_n clock_p clock_n e2_p e2_n ibias vcc vss edge_sel_latch lload=5.63u wtail=6u ngtail=2                     $ same as xe1_master

.ends edge_sel
