.subckt peak_detector tank det_reset sample_a sample_b hold_a hold_b ibias_det ibias_cmp vdd vss

* MIRROR
xdiode ibias_det ibias_det vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcomparator_sink ibias_cmp ibias_det vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreplica_sink replica_mirror ibias_det vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreplica_diode replica_mirror replica_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica_source bias replica_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GATE BIAS
* The replica runs at the follower's current density, and xshift sets the
* detector's zero-carrier level near 0.7 V, high enough for the comparator's
* NMOS followers at ss. The cap on bias keeps the carrier that comes back
* through xbias off the replica.
xreplica bias bias shift vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshift shift vss vss sky130_fd_pr__res_high_po w=0.35 l=170
xbias bias gate vss sky130_fd_pr__res_high_po w=0.35 l=30
xbias_filter bias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcouple gate tank sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3

* FOLLOWER
xsupply follower_drain det_reset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollower follower_drain gate det vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcdet det vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* SINK
* The sink is cut during reset, so that the reset level is the same after 50 ns
* of reset as after the long reset ahead of the measure step.
xsink_switch det reset_n sink_top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink sink_top ibias_det vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* RESET
* Reset pulls det, filter and track to a diode drop above ground rather than to
* ground, so that the follower's gate, which rides on the carrier above bias,
* stays well inside 1.8 V of its source after done.
xreset_det det det_reset floor vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_filter filter det_reset floor vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_track track det_reset floor vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfloor_source floor replica_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfloor floor floor vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xreset_p reset_n det_reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_n reset_n det_reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RIPPLE FILTER
xfilter_r1 det filter vss sky130_fd_pr__res_high_po w=0.69 l=5
xfilter_c1 filter vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xfilter_r2 filter track vss sky130_fd_pr__res_high_po w=1.41 l=5

* HOLD SWITCHES
xsample_a_p sample_a_n sample_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_a_n sample_a_n sample_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_b_p sample_b_n sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_b_n sample_b_n sample_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_an track sample_a hold_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_ap track sample_a_n hold_a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_bn track sample_b hold_b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_bp track sample_b_n hold_b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* HOLD CAPACITORS
xca hold_a vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb hold_b vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends peak_detector
