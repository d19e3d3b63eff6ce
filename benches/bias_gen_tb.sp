bias_gen start-up and outputs
.include circuits/bias_gen.spice
.include circuits/inductors.spice
.option num_threads=1

.param tramp=1
.param rsense_l=100

* SUPPLY RAMP
* The dc value gives the operating point that the ramp must reach.
vsup supply 0 dc {vdd} pwl(0 0 {tramp*1e-6} {vdd})
rsup supply vdd 0.5

xbias ibias vcas ibias_det vdd 0 bias_gen

* CORE STAND-IN
* The stand-in has no input network, so this bench shows the bias alone. The
* settling of M1's gate through Rg and Cin is seen in the startup bench of the
* whole circuit.
* M3 is narrower than W1/10 because M1's drain sits 0.35 V below M3's and DIBL at
* l=0.15 would otherwise take 22% off the mirror ratio.
xm3 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=7.75 l=0.15 ad=2.25 as=2.25 pd=16.08 ps=16.08
xrg ibias m1_gate 0 sky130_fd_pr__res_high_po w=1 l=30
xm1a m1_drain m1_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1b m1_drain m1_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1c m1_drain m1_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1d m1_drain m1_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1e m1_drain m1_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1f m1_drain m1_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1g m1_drain m1_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1h m1_drain m1_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1i m1_drain m1_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1j m1_drain m1_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 m2_drain vcas m1_drain 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xld vdd m2_drain lumped_inductor l=12n q=8 f0=866e6

* OTHER LOADS
xmdet ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvcas vcas 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=31

* RSENSE REPLICA
* Same geometry as the sense resistor in bias_gen, so the bench reads its value at
* the corner and temperature of the run instead of assuming the nominal one.
xrcal rcal 0 0 sky130_fd_pr__res_high_po w=0.35 l={rsense_l}
vcal rcal 0 1

.save v(m1_drain) v(vdd) l.xld.l1#branch v(vcas)
.save v(xbias.start_top) v(xbias.start_gate) i(vcal)
.save @m.xm3.msky130_fd_pr__nfet_01v8[id] @m.xmdet.msky130_fd_pr__nfet_01v8[id]

.control
set width=200

* DESIGN VALUE
* The constant-gm current follows mobility and Rb, so the design value is the
* operating point at the run's corner and temperature.
op
let idesign = l.xld.l1#branch
set idesign_a = $&idesign
let design_ma = 1e3*idesign
echo "design_ma = $&design_ma"

foreach ramp 1 20
  destroy all
  alterparam tramp=$ramp
  reset
  let tstop_s = ($ramp + 5)*1e-6
  let tmax_s = $ramp*0.5e-9 + 1.5e-9
  tran 1n $&tstop_s 0 $&tmax_s

  * EVALUATE
  let n = length(time) - 1
  let icore = l.xld.l1#branch
  let iend = icore[n]
  let vfinal = v(vdd)[n]
  let above = v(vdd) ge 0.9*vfinal
  let t90 = vecmin(time + 1 - above)
  let outside = abs(icore - iend) gt 0.02*abs(iend)
  let tlast = vecmax(time*outside)
  let rsense = 1/abs(i(vcal)[n])
  let startup_ua = 1e6*(v(xbias.start_top)[n] - v(xbias.start_gate)[n])/rsense
  let startup_gate_v = v(xbias.start_gate)[n]
  let run_us = tstop_s*1e6
  let idesign = $idesign_a

  * A run that stopped early or never reached 90% of vdd fails, as does a core
  * current more than 20% off the design value, a start-up branch still drawing
  * 1 uA, or a start device whose gate is above 0.1 V.
  let settle = run_us
  if time[n] ge 0.999*tstop_s
    if t90 lt tstop_s
      if abs(iend - idesign) le 0.2*abs(idesign)
        if startup_ua lt 1
          if startup_gate_v le 0.1
            let settle = 1e6*(tlast - t90)
            if tlast le t90
              let settle = 0
            end
          end
        end
      end
    end
  end

  let core_ma = 1e3*iend
  let ibias_ua = 1e6*@m.xm3.msky130_fd_pr__nfet_01v8[id][n]
  let ibias_det_ua = 1e6*@m.xmdet.msky130_fd_pr__nfet_01v8[id][n]
  let vcas_v = v(vcas)[n]
  let m1_drain_v = v(m1_drain)[n]
  let ramp_us = $ramp
  echo "ramp_us = $&ramp_us"
  echo "settle_us = $&settle"
  echo "core_ma = $&core_ma"
  echo "ibias_ua = $&ibias_ua"
  echo "ibias_det_ua = $&ibias_det_ua"
  echo "vcas_v = $&vcas_v"
  echo "m1_drain_v = $&m1_drain_v"
  echo "startup_ua = $&startup_ua"
  echo "startup_gate_v = $&startup_gate_v"
end
.endc
.end
