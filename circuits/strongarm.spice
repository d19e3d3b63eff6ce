.subckt strongarm hold_a hold_b compare a_above_b ibias_cmp vdd vss

* BIAS
* ibias_cmp moves from about 3 uA at ss to 8 uA at ff with bias_gen. The long
* mirrors keep at least 50 mV of margin on the tail with 1.3 V held and on the sinks
* with 0.8 V held at every corner.
xbias_diode ibias_cmp ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpre_tail pre_tail ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=2 ad=55.68 as=55.68 pd=384.58 ps=384.58
xsink_source sink_bias ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink_diode sink_bias sink_bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink_a source_a sink_bias vss vss sky130_fd_pr__nfet_01v8 w=256 l=4 ad=74.24 as=74.24 pd=512.58 ps=512.58
xsink_b source_b sink_bias vss vss sky130_fd_pr__nfet_01v8 w=256 l=4 ad=74.24 as=74.24 pd=512.58 ps=512.58

* INPUT FOLLOWERS
* Each hold cap drives only its own follower, whose current is fixed. A pair with
* a shared tail straight on the caps let the level held on one cap shift the
* other by several mV, most of all while the free cap sits at its reset level.
* The followers are lvt, which keeps the sinks saturated at ss, -40 C with 0.8 V
* held and the lvt pair below out of triode at ff with 0.8 V held. They run 16
* times ibias_cmp because the free cap's step from its reset level settles at the
* pair's gates mostly through them.
xfollow_a vdd hold_a source_a vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xfollow_b vdd hold_b source_b vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* PREAMPLIFIER
* The pair is lvt because a 100/4 pfet_01v8 needs about 1.2 V from gate to
* source at ss, -40 C, which left the tail 20 mV with 1.3 V held at 1.7 V.
* Each side carries 6 times ibias_cmp into 16 kohm, so that the outputs settle within
* 0.1 mV in the 25 ns from the hold to compare. The current rises about 2.7 times
* from ss to ff, so the loads are kept low enough that the outputs stay near 0.7 V
* at ff, where a 100/4 pair with 24 kohm was in triode with a gain of 1.1. The MIM
* caps limit the noise bandwidth and the latch's kick on pre_a and pre_b.
xpre_a pre_a source_a pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58
xpre_b pre_b source_b pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58
xload_a pre_a vss vss sky130_fd_pr__res_high_po w=0.69 l=33
xload_b pre_b vss vss sky130_fd_pr__res_high_po w=0.69 l=33
xfilter_a pre_a vss sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xfilter_b pre_b vss sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8

* CLOCK
xclock_p compare_n compare vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock_n compare_n compare vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LATCH
* out_a rises first when pre_a is lower, that is when hold_a is higher.
* The inputs are lvt because pre_a and pre_b sit near 0.7 V at ss, -40 C, where a
* pfet_01v8 pair was in subthreshold and the latch had not resolved after 60 ns.
xtail tail compare_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinput_a node_a pre_a tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput_b node_b pre_b tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_pa out_a out_b node_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pb out_b out_a node_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_na out_a out_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_nb out_b out_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
xreset_tail tail compare_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_na node_a compare_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_nb node_b compare_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_oa out_a compare_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_ob out_b compare_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT INVERTERS
* Equal inverters keep the load on out_a and out_b the same whatever the SR state.
xset_p set_n out_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_n set_n out_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclr_p clear_n out_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclr_n clear_n out_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
xnand_a_p1 a_above_b set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_a_p2 a_above_b a_below vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_a_n1 a_above_b set_n nand_a_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_a_n2 nand_a_mid a_below vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_b_p1 a_below clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_b_p2 a_below a_above_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_b_n1 a_below clear_n nand_b_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_b_n2 nand_b_mid a_above_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends strongarm
