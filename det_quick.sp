Peak detector testbench
.include circuits/peak_detector.spice
.include circuits/strongarm.spice

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vdetector vdd_det 0 {vdd}
ibias vdd ibias_det 20u

* STAND-IN TANK
* The carrier runs at 866 MHz from vdd through 200 ohm. The envelope steps at
* cycle 0 of each step and the kick source adds the bank edge of a code change.
vscale scale 0 dc 0.12
btank tank_source 0 v = {vdd} + v(scale)*v(envelope)*sin(2*3.14159265*866e6*time) + v(kick)
rtank tank_source tank 200
vsample_a sample_a_in 0 pwl(
+ 0n 0 1n {vdd} 125n {vdd} 126n 0 200n 0 201n {vdd}
+ 325n {vdd} 326n 0 600n 0 601n {vdd} 725n {vdd} 726n 0
+ 1000n 0 1001n {vdd} 1125n {vdd} 1126n 0 1400n 0 1401n {vdd}
+ 1525n {vdd} 1526n 0 1800n 0 1801n {vdd} 1925n {vdd} 1926n 0)
vsample_b sample_b_in 0 pwl(
+ 0n 0 1n {vdd} 125n {vdd} 126n 0 400n 0 401n {vdd}
+ 525n {vdd} 526n 0 800n 0 801n {vdd} 925n {vdd} 926n 0
+ 1200n 0 1201n {vdd} 1325n {vdd} 1326n 0 1600n 0 1601n {vdd}
+ 1725n {vdd} 1726n 0 2000n 0 2001n {vdd} 2125n {vdd} 2126n 0
+ 2200n 0 2201n {vdd} 2325n {vdd} 2326n 0 2400n 0 2401n {vdd}
+ 2525n {vdd} 2526n 0 2600n 0 2601n {vdd} 2725n {vdd} 2726n 0
+ 2800n 0 2801n {vdd} 2925n {vdd} 2926n 0)
venvelope envelope 0 pwl(
+ 0n 1.00000 199n 1.00000 200n 1.00000 399n 1.00000 400n 1.00000 599n 1.00000
+ 600n 1.00000 799n 1.00000 800n 1.00000 999n 1.00000 1000n 1.00000 1199n 1.00000
+ 1200n 1.12202 1399n 1.12202 1400n 0.89125 1599n 0.89125 1600n 1.00000 1799n 1.00000
+ 1800n 1.00000 1999n 1.00000 2000n 1.00000 2199n 1.00000 2200n 1.00000 2399n 1.00000
+ 2400n 1.00000 2599n 1.00000 2600n 1.00000 2799n 1.00000 2800n 1.00000 2999n 1.00000)
vkick kick 0 pwl(
+ 0n 0 1600n 0 1601n 0.5 1611n 0.5 1612n 0)

* CONTROL BUFFERS
vreset reset_in 0 pulse(0 {vdd} 0 1n 1n 49n 200n)
vcompare compare_in 0 pulse(0 {vdd} 150n 1n 1n 39n 200n)
xbuf_reset reset_in 0 0 vdd vdd det_reset sky130_fd_sc_hd__buf_2
xbuf_sample_a sample_a_in 0 0 vdd vdd sample_a sky130_fd_sc_hd__buf_2
xbuf_sample_b sample_b_in 0 0 vdd vdd sample_b sky130_fd_sc_hd__buf_2
xbuf_compare compare_in 0 0 vdd vdd compare sky130_fd_sc_hd__buf_2

* DETECTOR, COMPARATOR AND LOAD
xdet tank det_reset sample_a sample_b hold_a hold_b ibias_det vdd_det 0 peak_detector
xcmp hold_a hold_b compare decision vdd 0 strongarm
xload decision 0 0 vdd vdd decision_buf sky130_fd_sc_hd__buf_2

.control
save hold_a hold_b decision_buf vdetector#branch
set steps = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 )
set caps = ( b a b a b a b a b a b b b b b )
foreach level nominal
  if $level eq 'small'
    alter vscale dc = 0.067
  end
  if $level eq 'nominal'
    alter vscale dc = 0.12
  end
  if $level eq 'large'
    alter vscale dc = 0.4
  end
  tran 20p 3000n 0 20p

  * HELD VALUES, READ 1 NS BEFORE COMPARE RISES
  let held = vector(15)
  foreach k $steps
    let t_read = $k*200e-9 + 149e-9
    let pick = ($k - 2*floor($k/2))
    if $k gt 9
      let pick = 0
    end
    if pick gt 0
      meas tran value find v(hold_a) at=$&t_read
    else
      meas tran value find v(hold_b) at=$&t_read
    end
    let held[$k] = value
  end
  let phase_values = held[1,5]
  let repeat_mv = 1e3*(max(phase_values) - min(phase_values))
  let static_mv = 1e3*mean(phase_values)
  let slope = 1e3*(held[6] - held[7])/2
  let kick_error = 1e3*held[8] - static_mv
  meas tran droop_start find v(hold_a) at=1949n
  meas tran droop_end find v(hold_a) at=2949n
  let droop = 1e6*(droop_start - droop_end)
  meas tran supply_current avg i(vdetector) from=200n to=1000n
  let current_ua = -1e6*supply_current
  let level_v = static_mv/1e3
  echo "det_level_v_$level = $&level_v"
  echo "det_slope_mv_db_$level = $&slope"
  echo "det_repeat_mv_$level = $&repeat_mv"
  echo "det_kick_error_mv_$level = $&kick_error"
  echo "det_droop_uv_$level = $&droop"
  echo "det_current_ua_$level = $&current_ua"
end
.endc
.end
