Peak detector testbench
.include circuits/peak_detector.spice
.include circuits/strongarm.spice
.include circuits/bias_gen.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vdetector vdd_det 0 {vdd}
vcomparator vdd_cmp 0 {vdd}

* BIAS
* bias_gen's detector current moves from about 13 uA at ss to 30 uA at ff, so the
* margins below are read at the current the detector really gets. ibias stands in
* for the core's mirror.
xbias ibias vcas ibias_det vdd 0 bias_gen
xcore_mirror ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vbias_det ibias_det ibias_det_in dc 0

* STAND-IN TANK
* The carrier runs at 866 MHz from vdd through 200 ohm. A step lasts 173.2 carrier
* cycles, so the carrier phase at the hold moves by 72 degrees from step to step.
vscale scale 0 dc 0.3
btank tank_source 0 v = {vdd} + (v(scale)*v(envelope) + v(kick))*sin(2*3.14159265*866e6*time)
rtank tank_source tank 200

* CONTROLS
* A step is 200 ns: reset 0 to 50 ns, hold at 125 ns, compare 150 to 190 ns.
* Steps 1 to 5 sample one amplitude at carrier phases 72 degrees apart, odd steps
* on A and even ones on B. Step 6 is 1 dB up on A and step 7 1 dB down on B. A then
* keeps step 6 while B samples steps 7 to 11, step 8 under a 0.5 V bank edge.
* From 2400 ns the detector stays in reset as it does after done.
vsample_a sample_a_in 0 pwl(
+ 0n 0 1n {vdd} 125n {vdd} 126n 0 200n 0 201n {vdd}
+ 325n {vdd} 326n 0 600n 0 601n {vdd} 725n {vdd} 726n 0
+ 1000n 0 1001n {vdd} 1125n {vdd} 1126n 0 1200n 0 1201n {vdd}
+ 1325n {vdd} 1326n 0)
vsample_b sample_b_in 0 pwl(
+ 0n 0 1n {vdd} 125n {vdd} 126n 0 400n 0 401n {vdd}
+ 525n {vdd} 526n 0 800n 0 801n {vdd} 925n {vdd} 926n 0
+ 1400n 0 1401n {vdd} 1525n {vdd} 1526n 0 1600n 0 1601n {vdd}
+ 1725n {vdd} 1726n 0 1800n 0 1801n {vdd} 1925n {vdd} 1926n 0
+ 2000n 0 2001n {vdd} 2125n {vdd} 2126n 0 2200n 0 2201n {vdd}
+ 2325n {vdd} 2326n 0)
venvelope envelope 0 pwl(
+ 0n 1 1199n 1 1200n 1.12202 1399n 1.12202 1400n 0.89125 1599n 0.89125 1600n 1)
* Ld holds the tank's DC at vdd, so a bank edge shows as a burst of ringing,
* 0.5 V that decays in 5 ns.
vkick kick 0 exp(0 0.5 1600n 0.1n 1600.1n 5n)
vreset reset_in 0 pwl(0n {vdd} 49n {vdd} 50n 0 199n 0 200n {vdd}
+ 249n {vdd} 250n 0 399n 0 400n {vdd} 449n {vdd} 450n 0 599n 0 600n {vdd}
+ 649n {vdd} 650n 0 799n 0 800n {vdd} 849n {vdd} 850n 0 999n 0 1000n {vdd}
+ 1049n {vdd} 1050n 0 1199n 0 1200n {vdd} 1249n {vdd} 1250n 0 1399n 0 1400n {vdd}
+ 1449n {vdd} 1450n 0 1599n 0 1600n {vdd} 1649n {vdd} 1650n 0 1799n 0 1800n {vdd}
+ 1849n {vdd} 1850n 0 1999n 0 2000n {vdd} 2049n {vdd} 2050n 0 2199n 0 2200n {vdd}
+ 2249n {vdd} 2250n 0 2399n 0 2400n {vdd})
vcompare compare_in 0 pulse(0 {vdd} 150n 1n 1n 39n 200n)
xbuf_reset reset_in 0 0 vdd vdd det_reset sky130_fd_sc_hd__buf_2
xbuf_sample_a sample_a_in 0 0 vdd vdd sample_a sky130_fd_sc_hd__buf_2
xbuf_sample_b sample_b_in 0 0 vdd vdd sample_b sky130_fd_sc_hd__buf_2
xbuf_compare compare_in 0 0 vdd vdd compare sky130_fd_sc_hd__buf_2

* DETECTOR, COMPARATOR AND LOAD
xdet tank det_reset sample_a sample_b hold_a hold_b ibias_det_in ibias_cmp vdd_det 0 peak_detector
xcmp hold_a hold_b compare decision ibias_cmp vdd_cmp 0 strongarm
xload decision 0 0 vdd vdd decision_buf sky130_fd_sc_hd__buf_2
cw_hold_a hold_a 0 10f
cw_hold_b hold_b 0 10f
cw_ibias_cmp ibias_cmp 0 20f
cw_ibias_det ibias_det 0 20f

.control
save vdd hold_a hold_b decision_buf xdet.track xdet.gate xdet.det xdet.follower_drain xdet.bias vdetector#branch
+ vcomparator#branch vbias_det#branch
+ @m.xdet.xcomparator_sink.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdet.xcomparator_sink.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdet.xreplica_sink.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdet.xreplica_sink.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdet.xreplica_source.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdet.xreplica_source.msky130_fd_pr__pfet_01v8[vdsat] @m.xdet.xfloor_source.msky130_fd_pr__pfet_01v8[vds] @m.xdet.xfloor_source.msky130_fd_pr__pfet_01v8[vdsat] @m.xdet.xsink.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdet.xsink.msky130_fd_pr__nfet_01v8_lvt[vdsat]
op
let value = v(vdd)/2
set threshold = "$&value"
set steps = ( 1 2 3 4 5 6 7 8 9 10 11 )

* The 70 mV case is the tank's swing at a -35 dBm carrier.
foreach amplitude 0.07 0.12 0.3 0.6
  alter vscale dc = $amplitude
  set case = nominal
  if $amplitude lt 0.2
    set case = small
  end
  if $amplitude lt 0.1
    set case = weak
  end
  if $amplitude gt 0.4
    set case = large
  end
  tran 25p 2600n 0 25p
  let hold_diff = v(hold_a) - v(hold_b)
  let follower_gs = v(xdet.gate) - v(xdet.det)
  let follower_gd = abs(v(xdet.gate) - v(xdet.follower_drain))
  let follower_ds = v(xdet.follower_drain) - v(xdet.det)

  * HELD VALUES AND SETTLING
  * The detector output is track, the ripple filter's output that feeds the hold
  * switches, averaged over the carrier cycle before the hold.
  let held = vector(12)
  let settle = vector(12)
  foreach k $steps
    let t_hold = $k*200e-9 + 125e-9
    let t_read = $k*200e-9 + 149e-9
    let t_window = $k*200e-9 + 125e-9 - 1/866e6
    meas tran det_mean avg v(xdet.track) from=$&t_window to=$&t_hold
    let pick = $k - 2*floor($k/2)
    if $k eq 6
      let pick = 1
    end
    if $k gt 6
      let pick = 0
    end
    if pick gt 0
      meas tran held_now find v(hold_a) at=$&t_read
      meas tran at_hold find v(hold_a) at=$&t_hold
    else
      meas tran held_now find v(hold_b) at=$&t_read
      meas tran at_hold find v(hold_b) at=$&t_hold
    end
    let held[$k] = held_now
    let settle[$k] = at_hold - det_mean
  end
  let settle_mv = 1e3*vecmax(abs(settle[1,11]))
  * Repeatability is the spread of one cap's values at one amplitude over the carrier
  * phases, and the bank edge's shift on B; A against B is the difference of their
  * means, so the phase spread is not counted twice.
  let a_values = vector(3)
  let a_values[0] = held[1]
  let a_values[1] = held[3]
  let a_values[2] = held[5]
  let b_values = vector(5)
  let b_values[0] = held[2]
  let b_values[1] = held[4]
  let b_values[2] = held[9]
  let b_values[3] = held[10]
  let b_values[4] = held[11]
  let level_v = (mean(a_values) + mean(b_values))/2
  let slope = 1e3*(held[6] - held[7])/2
  let spread = vector(3)
  let spread[0] = vecmax(a_values) - vecmin(a_values)
  let spread[1] = vecmax(b_values) - vecmin(b_values)
  let spread[2] = abs(held[8] - mean(b_values))
  let repeat_mv = 1e3*vecmax(spread)
  let a_to_b = 1e3*abs(mean(a_values) - mean(b_values))

  * KICKBACK AND DROOP
  * The compares of steps 7 to 11 act on hold_a as the kept best value.
  let kick_common = 0
  let kick_diff = 0
  let residual_diff = 0
  foreach k 7 8 9 10 11
    let t_before = $k*200e-9 + 149e-9
    let t_start = $k*200e-9 + 150e-9
    let t_stop = $k*200e-9 + 199e-9
    meas tran a_before find v(hold_a) at=$&t_before
    meas tran b_before find v(hold_b) at=$&t_before
    meas tran a_after find v(hold_a) at=$&t_stop
    meas tran b_after find v(hold_b) at=$&t_stop
    meas tran a_low min v(hold_a) from=$&t_start to=$&t_stop
    meas tran a_high max v(hold_a) from=$&t_start to=$&t_stop
    meas tran b_low min v(hold_b) from=$&t_start to=$&t_stop
    meas tran b_high max v(hold_b) from=$&t_start to=$&t_stop
    meas tran d_low min hold_diff from=$&t_start to=$&t_stop
    meas tran d_high max hold_diff from=$&t_start to=$&t_stop
    let d_before = a_before - b_before
    let swing = vector(4)
    let swing[0] = abs(a_low - a_before)
    let swing[1] = abs(a_high - a_before)
    let swing[2] = abs(b_low - b_before)
    let swing[3] = abs(b_high - b_before)
    let common_now = 1e3*vecmax(swing)
    let swing = vector(2)
    let swing[0] = abs(d_low - d_before)
    let swing[1] = abs(d_high - d_before)
    let diff_now = 1e3*vecmax(swing)
    let residual_now = 1e3*abs((a_after - b_after) - d_before)
    if common_now gt kick_common
      let kick_common = common_now
    end
    if diff_now gt kick_diff
      let kick_diff = diff_now
    end
    if residual_now gt residual_diff
      let residual_diff = residual_now
    end
  end
  meas tran droop_start find v(hold_a) at=1349n
  meas tran droop_end find v(hold_a) at=2349n
  let droop_mv = 1e3*(droop_start - droop_end)

  * DECISION ON THE 2 DB STEP
  meas tran decided find v(decision_buf) at=1599n
  let decision_ok = 0
  if decided gt $threshold
    let decision_ok = 1
  end

  * DEVICE VOLTAGES
  meas tran gs_max max follower_gs from=50n to=1600n
  meas tran gd_max max follower_gd from=50n to=1600n
  meas tran ds_max max follower_ds from=50n to=1600n
  meas tran gs_done max follower_gs from=2450n to=2600n

  * BIAS HEADROOM
  * The detector's sink is cut through each reset by design, so its margin is read
  * from 25 ns after the reset to the end of each step.
  let margin_comparator_sink = @m.xdet.xcomparator_sink.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdet.xcomparator_sink.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin_replica_sink = @m.xdet.xreplica_sink.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdet.xreplica_sink.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin_replica_source = @m.xdet.xreplica_source.msky130_fd_pr__pfet_01v8[vds] - @m.xdet.xreplica_source.msky130_fd_pr__pfet_01v8[vdsat]
  let margin_floor_source = @m.xdet.xfloor_source.msky130_fd_pr__pfet_01v8[vds] - @m.xdet.xfloor_source.msky130_fd_pr__pfet_01v8[vdsat]
  let margin_sink = @m.xdet.xsink.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdet.xsink.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  meas tran low_comparator_sink min margin_comparator_sink from=50n to=2400n
  meas tran low_replica_sink min margin_replica_sink from=50n to=2400n
  meas tran low_replica_source min margin_replica_source from=50n to=2400n
  meas tran low_floor_source min margin_floor_source from=50n to=2400n
  let low_sink = 10
  foreach k $steps
    let t_start = $k*200e-9 + 75e-9
    let t_stop = $k*200e-9 + 199e-9
    meas tran sink_now min margin_sink from=$&t_start to=$&t_stop
    if sink_now lt low_sink
      let low_sink = sink_now
    end
  end
  let headroom = v(vdd) - v(xdet.bias)
  meas tran gate_headroom min headroom from=50n to=2400n

  * CURRENT
  meas tran detector_current avg i(vdetector) from=200n to=1000n
  meas tran comparator_current avg i(vcomparator) from=200n to=1000n
  meas tran bias_current avg i(vbias_det) from=200n to=1000n
  let current_ua = 1e6*(bias_current - detector_current - comparator_current)

  echo "det_level_v_$case = $&level_v"
  echo "det_settle_mv_$case = $&settle_mv"
  echo "det_a_to_b_mv_$case = $&a_to_b"
  echo "det_slope_mv_db_$case = $&slope"
  echo "det_repeat_mv_$case = $&repeat_mv"
  echo "det_kick_common_mv_$case = $&kick_common"
  echo "det_kick_diff_mv_$case = $&kick_diff"
  echo "det_kick_residual_mv_$case = $&residual_diff"
  echo "det_droop_mv_$case = $&droop_mv"
  echo "det_decision_ok_$case = $&decision_ok"
  echo "det_follower_vgs_max_$case = $&gs_max"
  echo "det_follower_vgd_max_$case = $&gd_max"
  echo "det_follower_vds_max_$case = $&ds_max"
  echo "det_follower_vgs_after_done_$case = $&gs_done"
  echo "det_current_ua_$case = $&current_ua"
  echo "det_gate_headroom_v_$case = $&gate_headroom"
  echo "det_margin_comparator_sink_v_$case = $&low_comparator_sink"
  echo "det_margin_replica_sink_v_$case = $&low_replica_sink"
  echo "det_margin_replica_source_v_$case = $&low_replica_source"
  echo "det_margin_floor_source_v_$case = $&low_floor_source"
  echo "det_margin_sink_v_$case = $&low_sink"
  destroy all
end
.endc
.end
