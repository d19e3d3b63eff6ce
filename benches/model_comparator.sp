model_comparator: offset, kickback and noise of the comparator at one held common mode, for the model
.include circuits/strongarm.spice
.param cm=1.0

* SUPPLY, BIAS AND HELD INPUTS
* Hold caps as in the detector, fed through 1 Gohm so that the source adds no
* measurable charge during a kick. vcm only carries the common mode into the
* control section. The runs take 20 ps steps: 10 ps gave the same offsets and kicks
* in twice the time, and 50 ps moved an offset near 0.8 V by 24 mV at ss.
vsupply vdd 0 {vdd}
ibias_cmp ibias_cmp 0 5u
va source_a 0 dc {cm}
vb source_b 0 dc {cm}
ra source_a hold_a 1g
rb source_b hold_b 1g
xca hold_a 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb hold_b 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cw_hold_a hold_a 0 10f
cw_hold_b hold_b 0 10f
vcm cm 0 dc {cm}

* CLOCK
* compare rises at 2 ns, as the holds start settled from the operating point, and
* stays high for 40 ns.
vcompare compare_in 0 pulse(0 {vdd} 2n 1n 1n 39n 100n)
xbuf_compare compare_in 0 0 vdd vdd compare sky130_fd_sc_hd__buf_1

* COMPARATOR AND LOAD
xcmp hold_a hold_b compare decision ibias_cmp vdd 0 strongarm
xload decision 0 0 vdd vdd decision_buf sky130_fd_sc_hd__buf_1

* NOISE REPLICA
* A second comparator, its latch in reset, sees its inputs straight from sources,
* so that .noise shows the followers and preamplifier ahead of the latch.
vnoise_a noise_in_a 0 dc {cm} ac 0.5
vnoise_b noise_in_b 0 dc {cm} ac -0.5
inoise_bias noise_bias 0 5u
xnoise noise_in_a noise_in_b 0 noise_decision noise_bias vdd 0 strongarm

.control
save vdd cm hold_a hold_b decision_buf
op
let value = v(vdd)/2
set threshold = "$&value"
let value = v(cm)
set cm_now = "$&value"
echo "cm_v = $cm_now"

* OFFSET BY BISECTION
* offset_v is the difference hold_a - hold_b at which the decision flips, read
* after compare has fallen.
set lower = -0.03
set upper = 0.03
repeat 9
  let value = ($lower + $upper)/2
  set middle = "$&value"
  let value = $cm_now + $middle/2
  alter va dc = $&value
  let value = $cm_now - $middle/2
  alter vb dc = $&value
  tran 20p 60n
  meas tran latched find v(decision_buf) at=57n
  if latched gt $threshold
    set upper = $middle
  else
    set lower = $middle
  end
end
let value = ($lower + $upper)/2
echo "offset_v = $&value"
echo "offset_bound_v = 0.03"

* KICKBACK
* The step that a compare leaves on isolated hold caps 2 mV apart, read after
* compare has fallen, for each decision.
set decision = a
foreach sign 1 -1
  let value = $cm_now + $sign*1e-3
  alter va dc = $&value
  let value = $cm_now - $sign*1e-3
  alter vb dc = $&value
  tran 20p 60n
  meas tran a_before find v(hold_a) at=1n
  meas tran b_before find v(hold_b) at=1n
  meas tran a_after find v(hold_a) at=57n
  meas tran b_after find v(hold_b) at=57n
  let value = ((a_after - a_before) + (b_after - b_before))/2
  echo "kick_common_v_$decision = $&value"
  let value = (a_after - a_before) - (b_after - b_before)
  echo "kick_diff_v_$decision = $&value"
  set decision = b
end

* NOISE
* Output noise of the preamplifier from 1 kHz to 10 GHz over its gain at 1 kHz: an
* estimate, as ngspice has no periodic noise analysis, and the latch is left out.
delete all
save all
op
noise v(xnoise.pre_a, xnoise.pre_b) vnoise_a dec 20 1k 10g
let value = onoise_total
set output_noise = "$&value"
ac lin 1 1k 1k
let value = abs(v(xnoise.pre_a) - v(xnoise.pre_b))
set preamp_gain = "$&value"
let value = $output_noise/$preamp_gain
echo "noise_v = $&value"
.endc
.end
