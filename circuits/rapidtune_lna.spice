.include inductors.spice

.subckt rapidtune_lna rf_in rf_out d_code3 d_code2 d_code1 d_code0 d_sample_a d_sample_b
+ d_det_reset d_compare d_a_above_b vdd vss

* CORE AND TANK
xcore rf_in rf_out tank src ibias vcas code3 code2 code1 code0 vdd vss lna_core
xls src vss lumped_inductor l=3.33n q=8
* Ld is 0.3 nH under the 12 nH of the sizing, because the drawn core adds about
* 250 fF of plate fringe and wiring to the tank; 866 MHz then sits at codes 2, 5 and
* 8 at ss, tt and ff on the extracted core.
xld vdd tank lumped_inductor l=11.7n q=8

* BIAS
xbias ibias vcas ibias_det vdd vss bias_gen

* DETECTOR AND COMPARATOR
xdet tank det_reset sample_a sample_b hold_a hold_b ibias_det ibias_cmp vdd vss peak_detector
xcmp hold_a hold_b compare a_above_b ibias_cmp vdd vss strongarm

* LOGIC BUFFERS
xbuf_code3 d_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
xbuf_code2 d_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
xbuf_code1 d_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
xbuf_code0 d_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
xbuf_sample_a d_sample_a vss vss vdd vdd sample_a sky130_fd_sc_hd__buf_1
xbuf_sample_b d_sample_b vss vss vdd vdd sample_b sky130_fd_sc_hd__buf_1
xbuf_det_reset d_det_reset vss vss vdd vdd det_reset sky130_fd_sc_hd__buf_1
xbuf_compare d_compare vss vss vdd vdd compare sky130_fd_sc_hd__buf_1
xbuf_decision a_above_b vss vss vdd vdd d_a_above_b sky130_fd_sc_hd__buf_1

* WIRE LOADS
* Estimates for the undrawn routing between blocks: 0.1 to 0.2 fF/um of metal 2 to 4
* at the lengths of a 300 um by 300 um floor plan. lna_core is drawn, so its extraction
* carries rf_in, rf_out, src and its own part of tank, ibias, vcas and the codes; only
* the runs from the core's edge to the detector, the bias and the buffers stay here.
cw_tank tank vss 10f
cw_ibias ibias vss 10f
cw_vcas vcas vss 10f
cw_ibias_det ibias_det vss 20f
cw_hold_a hold_a vss 10f
cw_hold_b hold_b vss 10f
cw_ibias_cmp ibias_cmp vss 20f
cw_code3 code3 vss 10f
cw_code2 code2 vss 10f
cw_code1 code1 vss 10f
cw_code0 code0 vss 10f
cw_sample_a sample_a vss 10f
cw_sample_b sample_b vss 10f
cw_det_reset det_reset vss 10f
cw_compare compare vss 10f
cw_decision a_above_b vss 5f
.ends rapidtune_lna
