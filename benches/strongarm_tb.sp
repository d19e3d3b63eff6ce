StrongARM comparator testbench
.include circuits/strongarm.spice

* SUPPLY AND HELD INPUTS
vsupply vdd 0 {vdd}
va source_a 0 dc 1.2
vb source_b 0 dc 1.2
* The source resistors are large, so that their current during a kick does not
* show as residual charge on the caps.
ra source_a hold_a 1g
rb source_b hold_b 1g
xca hold_a 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb hold_b 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* CLOCK
vcompare compare_in 0 pulse(0 {vdd} 10n 1n 1n 24n 100n)
xbuf_compare compare_in 0 0 vdd vdd compare sky130_fd_sc_hd__buf_2

* COMPARATOR AND LOAD
xcmp hold_a hold_b compare decision vdd 0 strongarm
xload decision 0 0 vdd vdd decision_buf sky130_fd_sc_hd__buf_2

* NOISE REPLICA
* A second comparator is held at the start of evaluation, with compare high and
* its drain nodes returned to vdd through noiseless resistors, so that .noise sees
* the input pair as it integrates.
vnoise_a noise_in_a 0 dc 0.9 ac 1
vnoise_b noise_in_b 0 dc 0.9
vnoise_clock noise_compare 0 {vdd}
xnoise noise_in_a noise_in_b noise_compare noise_decision vdd 0 strongarm
rnoise_a xnoise.node_a vdd 200 noisy=0
rnoise_b xnoise.node_b vdd 200 noisy=0

.control
save vdd hold_a hold_b compare decision decision_buf xcmp.node_a xcmp.set xnoise.node_a xnoise.node_b
op
let value = v(vdd)
set vsupply = "$&value"
let value = v(vdd)/2
set threshold = "$&value"
let value = v(vdd) - 0.5
set node_level = "$&value"
let value = v(vdd) - 0.2
set cm_high = "$&value"
set cm_low = 0.9
let value = (0.9 + v(vdd) - 0.2)/2
set cm_mid = "$&value"

* DECISIONS AT +-1 MV
* Each run fires compare once at 10 ns and reads the latch at 45 ns, after compare has fallen.
set cases = 0
set wrong = 0
foreach cm_now $cm_low $cm_high
  foreach sign 1 -1
    let value = $cm_now + $sign*0.5e-3
    alter va dc = $&value
    let value = $cm_now - $sign*0.5e-3
    alter vb dc = $&value
    tran 10p 48n
    meas tran latched find v(decision_buf) at=45n
    let value = $cases + 1
    set cases = "$&value"
    let value = $wrong + (($sign gt 0) ne (latched gt $threshold))
    set wrong = "$&value"
    if $cm_now eq $cm_low
      if $sign gt 0
        meas tran t_node trig v(compare) val=$threshold rise=1 targ v(xcmp.node_a) val=$node_level fall=1
        meas tran t_decide trig v(compare) val=$threshold rise=1 targ v(xcmp.set) val=$threshold rise=1
        let value = 1e9*t_node
        set integration_ns = "$&value"
        let value = 1e9*t_decide
        echo "cmp_decide_ns_low_cm = $&value"
      end
    end
  end
end
echo "cmp_cases = $cases"
echo "cmp_wrong = $wrong"

* KICKBACK ON ISOLATED HOLD CAPACITORS
foreach cm_now $cm_low $cm_high
  alter va dc = $cm_now
  alter vb dc = $cm_now
  tran 10p 100n
  meas tran hold_before find v(hold_a) at=9n
  meas tran hold_after find v(hold_a) at=95n
  meas tran hold_min min v(hold_a) from=10n to=40n
  meas tran hold_max max v(hold_a) from=10n to=40n
  meas tran hold_b_before find v(hold_b) at=9n
  meas tran hold_b_after find v(hold_b) at=95n
  let value = 1e3*max(abs(hold_min - hold_before), abs(hold_max - hold_before))
  echo "cmp_kick_peak_mv = $&value"
  let value = 1e6*(hold_after - hold_before)
  echo "cmp_kick_residual_uv = $&value"
  let value = 1e6*((hold_after - hold_before) - (hold_b_after - hold_b_before))
  echo "cmp_kick_diff_uv = $&value"
end

* OFFSET BY BISECTION AT MID RANGE
set lower = -0.01
set upper = 0.01
repeat 12
  let value = ($lower + $upper)/2
  set middle = "$&value"
  let value = $cm_mid + $middle/2
  alter va dc = $&value
  let value = $cm_mid - $middle/2
  alter vb dc = $&value
  tran 10p 48n
  meas tran latched find v(decision_buf) at=45n
  if latched gt $threshold
    set upper = $middle
  else
    set lower = $middle
  end
end
let value = 1e3*($lower + $upper)/2
echo "cmp_offset_mv = $&value"

* NOISE AT THE START OF EVALUATION
* The input-referred density of the replica is integrated over 1/(2 t), with t the
* integration time measured above. This is an estimate, as ngspice has no
* periodic noise analysis.
delete all
op
let value = 1/(2*$integration_ns*1e-9)
set bandwidth = "$&value"
noise v(xnoise.node_a, xnoise.node_b) vnoise_a dec 20 1meg $bandwidth
let value = 1e6*inoise_total
echo "cmp_noise_uv = $&value"
echo "cmp_integration_ns = $integration_ns"
.endc
.end
