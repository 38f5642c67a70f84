.subckt presc45 clk_p clk_n mode_p mode_n q_p q_n ibias vcc vss

* BIAS
xdiode ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.56 V at 50 uA
* The two NOR inputs compare single-ended level 0 signals with a reference half a swing
* under vcc. The third flip-flop therefore reads mode_n alone, and mode_p is left unused.
xabove vcc reference vss rppd w=0.5u l=5.5u b=0 ; 3.0 kohm, 0.15 V drop at 50 uA
xbelow reference vss vss rppd w=0.5u l=88u b=0 ; 46 kohm, reference at 0.94 of vcc

* FIRST FLIP-FLOP, DATA NOR(Q2, Q3)
xload_master1_p vcc m1_p vss rppd w=1u l=2.6u b=0 ; 0.75 kohm, 0.3 V at 0.4 mA
xload_master1_n vcc m1_n vss rppd w=1u l=2.6u b=0 ; matches xload_master1_p
xdata_master1_0 m1_p q_n master1_track vss npn13G2 Nx=1 ; 0.4 mA, fT 220 GHz
xdata_master1_1 m1_p q3_p master1_track vss npn13G2 Nx=1 ; shares the tail
xdata_master1_2 m1_n reference master1_track vss npn13G2 Nx=1 ; reference side of the NOR
xhold_master1_p m1_n m1_p master1_hold vss npn13G2 Nx=1 ; 0.4 mA, fT 220 GHz
xhold_master1_n m1_p m1_n master1_hold vss npn13G2 Nx=1 ; matches xhold_master1_p
xclock_master1_track master1_track clk_n master1_tail vss npn13G2 Nx=1 ; level 1 clock, 0.4 mA
xclock_master1_hold master1_hold clk_p master1_tail vss npn13G2 Nx=1 ; matches the track side
xtail_master1 master1_tail ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; eight times ibias, 0.4 mA

xload_slave1_p vcc q1_p vss rppd w=1u l=2.6u b=0 ; 0.75 kohm, 0.3 V at 0.4 mA
xload_slave1_n vcc q1_n vss rppd w=1u l=2.6u b=0 ; matches xload_slave1_p
xdata_slave1_0 q1_n m1_p slave1_track vss npn13G2 Nx=1 ; 0.4 mA, fT 220 GHz
xdata_slave1_1 q1_p m1_n slave1_track vss npn13G2 Nx=1 ; shares the tail
xhold_slave1_p q1_n q1_p slave1_hold vss npn13G2 Nx=1 ; 0.4 mA, fT 220 GHz
xhold_slave1_n q1_p q1_n slave1_hold vss npn13G2 Nx=1 ; matches xhold_slave1_p
xclock_slave1_track slave1_track clk_p slave1_tail vss npn13G2 Nx=1 ; level 1 clock, 0.4 mA
xclock_slave1_hold slave1_hold clk_n slave1_tail vss npn13G2 Nx=1 ; matches the track side
xtail_slave1 slave1_tail ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; eight times ibias, 0.4 mA

* SECOND FLIP-FLOP, OUTPUT INVERTED
* q_p carries Q2 inverted, so q rises on the clock edge at which the third flip-flop
* samples the mode for the cycle that this edge opens. The mode must be set up
* before that q edge and held a little after it.
xload_master2_p vcc m2_p vss rppd w=1u l=2.6u b=0 ; 0.75 kohm, 0.3 V at 0.4 mA
xload_master2_n vcc m2_n vss rppd w=1u l=2.6u b=0 ; matches xload_master2_p
xdata_master2_0 m2_n q1_p master2_track vss npn13G2 Nx=1 ; 0.4 mA, fT 220 GHz
xdata_master2_1 m2_p q1_n master2_track vss npn13G2 Nx=1 ; shares the tail
xhold_master2_p m2_n m2_p master2_hold vss npn13G2 Nx=1 ; 0.4 mA, fT 220 GHz
xhold_master2_n m2_p m2_n master2_hold vss npn13G2 Nx=1 ; matches xhold_master2_p
xclock_master2_track master2_track clk_n master2_tail vss npn13G2 Nx=1 ; level 1 clock, 0.4 mA
xclock_master2_hold master2_hold clk_p master2_tail vss npn13G2 Nx=1 ; matches the track side
xtail_master2 master2_tail ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; eight times ibias, 0.4 mA

xload_slave2_p vcc q_n vss rppd w=1u l=2.6u b=0 ; 0.75 kohm, 0.3 V at 0.4 mA
xload_slave2_n vcc q_p vss rppd w=1u l=2.6u b=0 ; matches xload_slave2_p
xdata_slave2_0 q_p m2_p slave2_track vss npn13G2 Nx=1 ; 0.4 mA, fT 220 GHz
xdata_slave2_1 q_n m2_n slave2_track vss npn13G2 Nx=1 ; shares the tail
xhold_slave2_p q_p q_n slave2_hold vss npn13G2 Nx=1 ; 0.4 mA, fT 220 GHz
xhold_slave2_n q_n q_p slave2_hold vss npn13G2 Nx=1 ; matches xhold_slave2_p
xclock_slave2_track slave2_track clk_p slave2_tail vss npn13G2 Nx=1 ; level 1 clock, 0.4 mA
xclock_slave2_hold slave2_hold clk_n slave2_tail vss npn13G2 Nx=1 ; matches the track side
xtail_slave2 slave2_tail ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; eight times ibias, 0.4 mA

* THIRD FLIP-FLOP, DATA Q2 AND MODE
xload_master3_p vcc m3_p vss rppd w=1u l=2.6u b=0 ; 0.75 kohm, 0.3 V at 0.4 mA
xload_master3_n vcc m3_n vss rppd w=1u l=2.6u b=0 ; matches xload_master3_p
xdata_master3_0 m3_p q_p master3_track vss npn13G2 Nx=1 ; 0.4 mA, fT 220 GHz
xdata_master3_1 m3_p mode_n master3_track vss npn13G2 Nx=1 ; shares the tail
xdata_master3_2 m3_n reference master3_track vss npn13G2 Nx=1 ; reference side of the NOR
xhold_master3_p m3_n m3_p master3_hold vss npn13G2 Nx=1 ; 0.4 mA, fT 220 GHz
xhold_master3_n m3_p m3_n master3_hold vss npn13G2 Nx=1 ; matches xhold_master3_p
xclock_master3_track master3_track clk_n master3_tail vss npn13G2 Nx=1 ; level 1 clock, 0.4 mA
xclock_master3_hold master3_hold clk_p master3_tail vss npn13G2 Nx=1 ; matches the track side
xtail_master3 master3_tail ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; eight times ibias, 0.4 mA

xload_slave3_p vcc q3_p vss rppd w=1u l=2.6u b=0 ; 0.75 kohm, 0.3 V at 0.4 mA
xload_slave3_n vcc q3_n vss rppd w=1u l=2.6u b=0 ; matches xload_slave3_p
xdata_slave3_0 q3_n m3_p slave3_track vss npn13G2 Nx=1 ; 0.4 mA, fT 220 GHz
xdata_slave3_1 q3_p m3_n slave3_track vss npn13G2 Nx=1 ; shares the tail
xhold_slave3_p q3_n q3_p slave3_hold vss npn13G2 Nx=1 ; 0.4 mA, fT 220 GHz
xhold_slave3_n q3_p q3_n slave3_hold vss npn13G2 Nx=1 ; matches xhold_slave3_p
xclock_slave3_track slave3_track clk_p slave3_tail vss npn13G2 Nx=1 ; level 1 clock, 0.4 mA
xclock_slave3_hold slave3_hold clk_n slave3_tail vss npn13G2 Nx=1 ; matches the track side
xtail_slave3 slave3_tail ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; eight times ibias, 0.4 mA

.ends presc45
