.subckt peak_detector tank det_reset sample_a sample_b hold_a hold_b ibias_det vdd vss

* SAMPLE COMPLEMENTS
xpa_inv sample_a_n sample_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna_inv sample_a_n sample_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb_inv sample_b_n sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb_inv sample_b_n sample_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FOLLOWER
* The drain switch cuts the follower while det_reset is high, so that the reset
* device does not fight a follower whose gate sits near vdd.
xsupply follower_drain det_reset vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfollower follower_drain tank det vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcdet det vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* PULL-DOWN MIRROR
xdiode ibias_det ibias_det vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink det ibias_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
xreset_det det det_reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_track track det_reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RIPPLE FILTER
xfilter det track vss sky130_fd_pr__res_high_po w=0.35 l=5

* HOLD SWITCHES
xtg_an track sample_a hold_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_ap track sample_a_n hold_a vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtg_bn track sample_b hold_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_bp track sample_b_n hold_b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* HOLD CAPACITORS
xca hold_a vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb hold_b vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends peak_detector
