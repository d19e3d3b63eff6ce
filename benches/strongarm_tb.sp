StrongARM comparator testbench
.include circuits/strongarm.spice
.include circuits/bias_gen.spice

* SUPPLY, BIAS AND HELD INPUTS
* The hold caps match the detector's and are fed through 1 Gohm, so that the
* source adds no measurable charge during a kick.
vsupply vdd 0 {vdd}
va source_a 0 dc 1.05
vb source_b 0 dc 1.05
ra source_a hold_a 1g
rb source_b hold_b 1g
xca hold_a 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb hold_b 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cw_hold_a hold_a 0 10f
cw_hold_b hold_b 0 10f

* BIAS
* The comparator's current comes from bias_gen through a copy of the detector's
* mirror, because it moves from about 3.3 uA at ss to 7.5 uA at ff and sets both the
* preamplifier's settling and its noise. ibias stands in for the core's mirror.
xbias ibias vcas ibias_det vdd 0 bias_gen
xcore_mirror ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdet_diode ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdet_sink ibias_cmp ibias_det 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnoise_sink noise_bias ibias_det 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_ibias_det ibias_det 0 20f
cw_ibias_cmp ibias_cmp 0 20f

* SAMPLE SWITCHES
* The detector's transmission gates connect each cap to a track node, which rests at
* the cap's own level and stays open through the DC cases. In the sequence cases A
* samples its level and opens at 25 ns, as the kept value of an earlier step. B's
* track node then falls to the detector's reset level with det_reset at 50 ns, is
* released at 100 ns and rises with the detector's time constant of about 10 ns
* (peak_detector_tb, track node, tt and ss), and B opens at 175 ns.
vreset_depth reset_depth 0 dc 0
btrack_a track_source_a 0 v = v(source_a)
btrack_b track_source_b 0 v = v(source_b) + v(reset_depth)*(time < 51n ? 0 : (time < 101n ? 1 - exp(-(time - 51n)/2n) : (1 - exp(-25))*exp(-(time - 101n)/10n)))
rtrack_a track_source_a track_a 1.5k
rtrack_b track_source_b track_b 1.5k
vsample_a sample_a_in 0 pwl(0 0 1 0)
vsample_b sample_b_in 0 pwl(0 0 1 0)
xbuf_sample_a sample_a_in 0 0 vdd vdd sample_a sky130_fd_sc_hd__buf_1
xbuf_sample_b sample_b_in 0 0 vdd vdd sample_b sky130_fd_sc_hd__buf_1
cw_sample_a sample_a 0 10f
cw_sample_b sample_b 0 10f
xsample_a_p sample_a_n sample_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_a_n sample_a_n sample_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_b_p sample_b_n sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_b_n sample_b_n sample_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_an track_a sample_a hold_a 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_ap track_a sample_a_n hold_a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_bn track_b sample_b hold_b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_bp track_b sample_b_n hold_b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
xnoise noise_in_a noise_in_b 0 noise_decision noise_bias vdd 0 strongarm

.control
save vdd hold_a hold_b compare decision_buf xcmp.set_n xcmp.clear_n
op
let value = v(vdd)/2
set threshold = "$&value"
let value = v(vdd)
set supply = "$&value"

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

* DECISIONS ON THE CALIBRATION'S SEQUENCE
* Each case runs twice: compare rises at 200 ns, 25 ns after B opens, as in the
* FSM, and again at 400 ns, when every node has settled. Both runs are written out
* for rapidtune.blocks, which reads the preamplifier's difference at each compare
* edge. The 0.5 V reset level is the lowest floor of the three corners.
* A flip is a case whose decision at 200 ns differs from the settled one.
delete all
save vdd compare decision_buf hold_a hold_b xcmp.pre_a xcmp.pre_b
+ @m.xcmp.xpre_tail.msky130_fd_pr__pfet_01v8[vds] @m.xcmp.xpre_tail.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xcmp.xsink_source.msky130_fd_pr__pfet_01v8[vds] @m.xcmp.xsink_source.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xcmp.xsink_a.msky130_fd_pr__nfet_01v8[vds] @m.xcmp.xsink_a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcmp.xsink_b.msky130_fd_pr__nfet_01v8[vds] @m.xcmp.xsink_b.msky130_fd_pr__nfet_01v8[vdsat]
set wr_singlescale
set wr_vecnames
alter vsample_a pwl = [ 0 $supply 25n $supply 25.5n 0 ]
alter vsample_b pwl = [ 0 $supply 175n $supply 175.5n 0 ]
set flips = 0
set margin_pre_tail = 10
set margin_sink_source = 10
set margin_sink_a = 10
set margin_sink_b = 10
foreach cm_now $cm_low $cm_high
  let value = 0.5 - $cm_now
  alter vreset_depth dc = $&value
  alter va dc = $cm_now
  foreach delta 1 -1 2 -2
    let value = $cm_now - $delta*1e-3
    alter vb dc = $&value
    set settled = 0
    foreach edge 200 400
      let t_edge = $edge*1e-9
      alter vcompare pulse = [ 0 $supply $&t_edge 0.5n 0.5n 49.5n 1u ]
      let t_stop = $edge*1e-9 + 49e-9
      set t_stop = "$&t_stop"
      tran 20p $t_stop
      let pre_diff = v(xcmp.pre_a) - v(xcmp.pre_b)
      let hold_diff = v(hold_a) - v(hold_b)
      wrdata seq_{$cm_now}_{$delta}_{$edge}.txt v(compare) pre_diff hold_diff
      meas tran latched find v(decision_buf) at=$t_stop
      let value = latched gt $threshold
      if $edge eq 200
        set early = "$&value"
      else
        set settled = "$&value"
      end
      let margin = @m.xcmp.xpre_tail.msky130_fd_pr__pfet_01v8[vds] - @m.xcmp.xpre_tail.msky130_fd_pr__pfet_01v8[vdsat]
      meas tran margin_now min margin from=176n to=199n
      if margin_now lt $margin_pre_tail
        let value = margin_now
        set margin_pre_tail = "$&value"
      end
      let margin = @m.xcmp.xsink_source.msky130_fd_pr__pfet_01v8[vds] - @m.xcmp.xsink_source.msky130_fd_pr__pfet_01v8[vdsat]
      meas tran margin_now min margin from=176n to=199n
      if margin_now lt $margin_sink_source
        let value = margin_now
        set margin_sink_source = "$&value"
      end
      let margin = @m.xcmp.xsink_a.msky130_fd_pr__nfet_01v8[vds] - @m.xcmp.xsink_a.msky130_fd_pr__nfet_01v8[vdsat]
      meas tran margin_now min margin from=176n to=199n
      if margin_now lt $margin_sink_a
        let value = margin_now
        set margin_sink_a = "$&value"
      end
      let margin = @m.xcmp.xsink_b.msky130_fd_pr__nfet_01v8[vds] - @m.xcmp.xsink_b.msky130_fd_pr__nfet_01v8[vdsat]
      meas tran margin_now min margin from=176n to=199n
      if margin_now lt $margin_sink_b
        let value = margin_now
        set margin_sink_b = "$&value"
      end
    end
    let value = $flips + ($early ne $settled)
    set flips = "$&value"
  end
end
echo "cmp_seq_flips = $flips"
echo "cmp_margin_tail_v = $margin_pre_tail"
echo "cmp_margin_sink_source_v = $margin_sink_source"
echo "cmp_margin_sink_a_v = $margin_sink_a"
echo "cmp_margin_sink_b_v = $margin_sink_b"
alter vsample_a pwl = [ 0 0 1 0 ]
alter vsample_b pwl = [ 0 0 1 0 ]
alter vreset_depth dc = 0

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
