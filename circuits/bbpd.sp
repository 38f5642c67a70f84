.subckt bbpd a b ref clk_ctl early vdd vss

* DATA COMPLEMENT
xdata_inv_n b_bar b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one small gate on the fixed path
xdata_inv_p b_bar b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nMOS for equal edges

* SENSE AMPLIFIER
xtail tail a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice one input, evaluation starts within the a edge
xinput_b drain_b b tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; decisions stay ordered down to 0.1 ps of skew
xinput_bar drain_bar b_bar tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches input_b
xlatch_nb sense_n sense_p drain_b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; under the input pair, so the inputs lead the early evaluation
xlatch_nbar sense_p sense_n drain_bar vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches latch_nb
xlatch_pb sense_n sense_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; equal to the latch nMOS, holds the high side
xlatch_pbar sense_p sense_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches latch_pb
xreset_n sense_n a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load on a, precharge well within the pulse gap
xreset_p sense_p a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches reset_n
xreset_db drain_b a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears the drain nodes, no memory of the last decision
xreset_dbar drain_bar a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches reset_db
xbridge drain_b vdd drain_bar vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, keeps a path to ground for both sides when b moves during evaluation

* DECISION LATCH
* Inverters stand between the sense nodes and the latch, so that the sense nodes see the
* same load whatever the last decision was. Loaded directly, the latch moved the threshold
* by 2 ps with its own state.
xhit_b_n hit_b sense_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; light, equal load on each sense node
xhit_b_p hit_b sense_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nMOS for equal edges
xhit_bar_n hit_bar sense_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches hit_b
xhit_bar_p hit_bar sense_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches hit_b
xwrite_b decision hit_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; far stronger than the 0.15/0.3 keeper pMOS
xwrite_bar decision_bar hit_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches write_b
xkeep_n decision decision_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; smallest practical keeper
xkeep_p decision decision_bar vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, the write nMOS wins
xkeep_bar_n decision_bar decision vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches keep_n
xkeep_bar_p decision_bar decision vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches keep_p

* HOLD CLOCK
xhold_p1 hold_mid ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, twice a single pull-up
xhold_p2 hold clk_ctl hold_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair
xhold_n1 hold ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; falling edge not timed
xhold_n2 hold clk_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; falling edge not timed

* HOLD FLOP
* A true single-phase flop. Its output stage floats while hold is low, which lasts from the
* reference rising edge to the logic clock edge 0.2 to 0.5 ns later.
xflop_p1 flop_mid decision vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nMOS, matches the series pull-up
xflop_p2 flop_x hold flop_mid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; in series with flop_p1
xflop_n1 flop_x decision vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; smallest practical input nMOS
xflop_p3 flop_y hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; precharges flop_y each low phase of hold
xflop_n2 flop_y flop_x flop_ny vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; stack of two, twice the minimum
xflop_n3 flop_ny hold vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; stack of two, twice the minimum
xflop_p4 flop_q flop_y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; equal to the stack below
xflop_n4 flop_q hold flop_nq vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; stack of two, twice the minimum
xflop_n5 flop_nq flop_y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; stack of two, twice the minimum
xearly_n early flop_q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives one logic input
xearly_p early flop_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nMOS for equal edges

.ends bbpd
