startup: bias start-up of the whole LNA on supply ramps of 1 us and 20 us
.include circuits/rapidtune_lna.spice
.param tramp=1

* SUPPLY RAMP
* The dc value is the operating point that the ramp must reach; the transient starts
* from the PWL's 0 V.
vsup supply 0 dc {vdd} pwl(0 0 {tramp*1e-6} {vdd})
rsup supply vdd 0.5

* DUT
* Logic inputs sit on the rails, with the bank at code 8 and the detector in reset.
xdut rf_in rf_out vdd 0 0 0 0 0 vdd 0 da_above_b vdd 0 rapidtune_lna
rin rf_in 0 50
rout rf_out 0 50

* SENSE REPLICA
* Same geometry as bias_gen's start-up sense resistor, so its value is read at the
* run's corner and temperature.
xrcal rcal 0 0 sky130_fd_pr__res_high_po w=0.35 l=100
vcal rcal 0 1

.save v(vdd) l.xdut.xld.l1#branch v(xdut.xbias.start_top) v(xdut.xbias.start_gate) i(vcal)

.control
* DESIGN VALUE
* The constant-gm bias sets gm1, so its current follows mobility and Rb over the
* corners and temperatures. The design value is the operating point at this corner,
* found with the supply at its final value.
op
let idesign = l.xdut.xld.l1#branch
set idesign_a = $&idesign
let design_ma = 1e3*idesign
echo "design_ma = $&design_ma"
destroy all

foreach ramp 1 20
  alterparam tramp=$ramp
  reset
  let tstop_s = ($ramp + 5)*1e-6
  let tmax_s = $ramp*1e-9 + 1e-9
  tran 1n $&tstop_s 0 $&tmax_s

  let n = length(time) - 1
  let icore = l.xdut.xld.l1#branch
  let iend = icore[n]
  let idesign = $idesign_a
  let vfinal = v(vdd)[n]
  let above = v(vdd) ge 0.9*vfinal
  let t90 = vecmin(time + 1 - above)
  let outside = abs(icore - iend) gt 0.02*abs(iend)
  let tlast = vecmax(time*outside)
  let rsense = 1/abs(i(vcal)[n])
  let startup_ua = 1e6*(v(xdut.xbias.start_top)[n] - v(xdut.xbias.start_gate)[n])/rsense
  let startup_gate_v = v(xdut.xbias.start_gate)[n]
  let run_us = tstop_s*1e6

  * A run that stopped early or never reached 90% of vdd prints the run length, as
  * does an end current more than 20% off the design value, a design value outside
  * the bias's range over the corners, a start-up branch still drawing 1 uA, or a
  * start device whose gate is above 0.1 V.
  let settle = run_us
  if time[n] ge 0.999*tstop_s
    if t90 lt tstop_s
      if abs(iend - idesign) le 0.2*abs(idesign)
        if 1e3*idesign ge 0.6
          if 1e3*idesign le 3.0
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
    end
  end

  let core_ma = 1e3*iend
  echo "ramp_us = $ramp"
  echo "settle_us = $&settle"
  echo "core_ma = $&core_ma"
  echo "startup_ua = $&startup_ua"
  destroy all
end
.endc
.end
