StrongARM comparator testbench
.include circuits/strongarm.spice

* SUPPLY, BIAS AND HELD INPUTS
* The hold caps match the detector's and are fed through 1 Gohm, so that the
* source adds no measurable charge during a kick.
vsupply vdd 0 {vdd}
ibias_cmp ibias_cmp 0 5u
va source_a 0 dc 1.05
vb source_b 0 dc 1.05
ra source_a hold_a 1g
rb source_b hold_b 1g
xca hold_a 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb hold_b 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cw_hold_a hold_a 0 10f
cw_hold_b hold_b 0 10f

* CLOCK
vcompare compare_in 0 pulse(0 {vdd} 20n 1n 1n 39n 100n)
xbuf_compare compare_in 0 0 vdd vdd compare sky130_fd_sc_hd__buf_2

* COMPARATOR AND LOAD
xcmp hold_a hold_b compare decision ibias_cmp vdd 0 strongarm
xload decision 0 0 vdd vdd decision_buf sky130_fd_sc_hd__buf_2

* NOISE REPLICA
* A second comparator, its latch in reset, sees its inputs straight from sources,
* so that .noise shows the followers and preamplifier ahead of the latch.
vnoise_a noise_in_a 0 dc 1.05 ac 0.5
vnoise_b noise_in_b 0 dc 1.05 ac -0.5
inoise_bias noise_bias 0 5u
xnoise noise_in_a noise_in_b 0 noise_decision noise_bias vdd 0 strongarm

.control
save vdd hold_a hold_b compare decision_buf xcmp.set_n xcmp.clear_n
op
let value = v(vdd)/2
set threshold = "$&value"

* COMMON-MODE RANGE
* The detector holds about 0.8 V at ss, 1.7 V, -40 C with 0.12 V of tank swing and
* 1.3 V at ff, 1.9 V, 85 C with 0.6 V (peak_detector_tb).
set cm_low = 0.8
set cm_mid = 1.05
set cm_high = 1.3

* DECISIONS AT +-1 MV
* Each run fires compare once at 20 ns and reads the latch at 75 ns, after compare
* has fallen.
set cases = 0
set wrong = 0
foreach cm_now $cm_low $cm_mid $cm_high
  foreach sign 1 -1
    let value = $cm_now + $sign*0.5e-3
    alter va dc = $&value
    let value = $cm_now - $sign*0.5e-3
    alter vb dc = $&value
    tran 10p 80n
    meas tran latched find v(decision_buf) at=75n
    let value = $cases + 1
    set cases = "$&value"
    let value = $wrong + (($sign gt 0) ne (latched gt $threshold))
    set wrong = "$&value"
    * Under mismatch a 1 mV case can resolve either way, so the decision time is
    * taken where the two latch outputs part, whichever falls. A latch that never
    * parts before 80 ns prints the 60 ns from compare to the end of the run.
    if $sign gt 0
      let split = abs(v(xcmp.set_n) - v(xcmp.clear_n))
      let parted = (time gt 20e-9) * (split gt $threshold)
      let t_parted = vecmin(time + 1 - parted)
      let value = 60
      if t_parted lt 1
        let value = 1e9*(t_parted - 20e-9)
      end
      echo "cmp_decide_ns = $&value"
    end
  end
end
echo "cmp_cases = $cases"
echo "cmp_wrong = $wrong"

* KICKBACK ON ISOLATED HOLD CAPACITORS
* The inputs differ by 1 mV, so the latch resolves as it does in use.
foreach cm_now $cm_low $cm_high
  let value = $cm_now + 0.5e-3
  alter va dc = $&value
  let value = $cm_now - 0.5e-3
  alter vb dc = $&value
  tran 10p 100n
  let hold_diff = v(hold_a) - v(hold_b)
  meas tran a_before find v(hold_a) at=19n
  meas tran b_before find v(hold_b) at=19n
  meas tran d_before find hold_diff at=19n
  meas tran d_after find hold_diff at=95n
  meas tran a_low min v(hold_a) from=20n to=95n
  meas tran a_high max v(hold_a) from=20n to=95n
  meas tran b_low min v(hold_b) from=20n to=95n
  meas tran b_high max v(hold_b) from=20n to=95n
  meas tran d_low min hold_diff from=20n to=95n
  meas tran d_high max hold_diff from=20n to=95n
  let swing = vector(4)
  let swing[0] = abs(a_low - a_before)
  let swing[1] = abs(a_high - a_before)
  let swing[2] = abs(b_low - b_before)
  let swing[3] = abs(b_high - b_before)
  let value = 1e3*vecmax(swing)
  echo "cmp_kick_common_mv = $&value"
  let swing = vector(2)
  let swing[0] = abs(d_low - d_before)
  let swing[1] = abs(d_high - d_before)
  let value = 1e3*vecmax(swing)
  echo "cmp_kick_diff_mv = $&value"
  let value = 1e3*(d_after - d_before)
  echo "cmp_kick_residual_mv = $&value"
end

* OFFSET BY BISECTION
foreach cm_now $cm_low $cm_mid $cm_high
  set lower = -0.01
  set upper = 0.01
  repeat 12
    let value = ($lower + $upper)/2
    set middle = "$&value"
    let value = $cm_now + $middle/2
    alter va dc = $&value
    let value = $cm_now - $middle/2
    alter vb dc = $&value
    tran 10p 80n
    meas tran latched find v(decision_buf) at=75n
    if latched gt $threshold
      set upper = $middle
    else
      set lower = $middle
    end
  end
  let value = 1e3*($lower + $upper)/2
  echo "cmp_offset_mv = $&value"
end

* NOISE
* The noise at the preamplifier's outputs is integrated from 1 kHz to 10 GHz and
* divided by the gain at 1 kHz. This is an estimate, as ngspice has no periodic
* noise analysis, and the latch behind that gain is left out.
delete all
save all
op
noise v(xnoise.pre_a, xnoise.pre_b) vnoise_a dec 20 1k 10g
let value = onoise_total
set output_noise = "$&value"
ac lin 1 1k 1k
let value = abs(v(xnoise.pre_a) - v(xnoise.pre_b))
set preamp_gain = "$&value"
let value = 1e6*$output_noise/$preamp_gain
echo "cmp_noise_uv = $&value"
echo "cmp_preamp_gain = $preamp_gain"
.endc
.end
