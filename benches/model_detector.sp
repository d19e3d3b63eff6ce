model_detector: held value of the peak detector against tank amplitude, for the model
.include circuits/peak_detector.spice
.include circuits/strongarm.spice

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias_det 20u

* STAND-IN TANK
* Five amplitudes, each sampled on A and then on B; the step of 200 ns moves the
* carrier phase by 72 degrees from one sample to the next.
btank tank_source 0 v = {vdd} + v(envelope)*sin(2*3.14159265*866e6*time)
rtank tank_source tank 200
venvelope envelope 0 pwl(
+ 0n 0.05 399n 0.05 400n 0.093 799n 0.093 800n 0.173 1199n 0.173
+ 1200n 0.322 1599n 0.322 1600n 0.6 2100n 0.6)

* CONTROLS
* The FSM's step: det_reset for the first 50 ns, the free cap tracking from the
* step's start and holding at 125 ns. Even steps sample A, odd ones B.
vreset reset_in 0 pulse(0 {vdd} 0 1n 1n 48n 200n)
vsample_a sample_a_in 0 pulse(0 {vdd} 0 1n 1n 124n 400n)
vsample_b sample_b_in 0 pulse(0 {vdd} 200n 1n 1n 124n 400n)
xbuf_reset reset_in 0 0 vdd vdd det_reset sky130_fd_sc_hd__buf_1
xbuf_sample_a sample_a_in 0 0 vdd vdd sample_a sky130_fd_sc_hd__buf_1
xbuf_sample_b sample_b_in 0 0 vdd vdd sample_b sky130_fd_sc_hd__buf_1

* DETECTOR AND ITS LOAD
* The comparator loads the holds but is not clocked; its kick is measured in
* model_comparator.
xdet tank det_reset sample_a sample_b hold_a hold_b ibias_det ibias_cmp vdd 0 peak_detector
xcmp hold_a hold_b 0 decision ibias_cmp vdd 0 strongarm
cw_tank tank 0 10f
cw_hold_a hold_a 0 10f
cw_hold_b hold_b 0 10f
cw_ibias_cmp ibias_cmp 0 20f

.control
save tank hold_a hold_b xdet.track
op
tran 50p 2000n 0 50p

* PER STEP
* amplitude: half the tank's peak to peak over the last carrier cycle before the hold
* track: the ripple filter's output averaged over the same cycle
* held: the free cap 24 ns after its hold, where compare would fire
foreach k 0 1 2 3 4 5 6 7 8 9
  let t_hold = $k*200e-9 + 125e-9
  let t_read = $k*200e-9 + 149e-9
  let t_window = t_hold - 1/866e6
  meas tran tank_high max v(tank) from=$&t_window to=$&t_hold
  meas tran tank_low min v(tank) from=$&t_window to=$&t_hold
  meas tran track_mean avg v(xdet.track) from=$&t_window to=$&t_hold
  let pick = $k - 2*floor($k/2)
  if pick eq 0
    meas tran held_now find v(hold_a) at=$&t_read
  else
    meas tran held_now find v(hold_b) at=$&t_read
  end
  let amplitude = (tank_high - tank_low)/2
  echo "amplitude_$k = $&amplitude"
  echo "track_$k = $&track_mean"
  echo "held_$k = $&held_now"
end

* DROOP
* A holds from its hold in step 2j until it tracks again at the start of step 2j+2.
foreach j 0 1 2 3 4
  let t_start = $j*400e-9 + 149e-9
  let t_stop = $j*400e-9 + 399e-9
  meas tran a_start find v(hold_a) at=$&t_start
  meas tran a_stop find v(hold_a) at=$&t_stop
  let droop = (a_start - a_stop)/(t_stop - t_start)
  echo "droop_$j = $&droop"
end

* RESET LEVEL
meas tran reset_hold find v(hold_a) at=49n
echo "reset_level = $&reset_hold"
.endc
.end
