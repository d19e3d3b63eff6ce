core: S21, NF and S11 at 866 MHz of lna_core at its best bank code, in the whole receiver
.include circuits/rapidtune_lna.spice
.include circuits/bias_gen.spice
.include circuits/peak_detector.spice
.include circuits/strongarm.spice
.include benches/board.spice

* KLU solves the RC netlist's operating point about five times faster than Sparse.
.options klu

* PORTS
* Both terminations are noiseless, so inoise is the LNA's own noise and NF refers
* to the standard source at 290 K whatever the circuit temperature.
vs1 drive1 0 dc 0 ac 1
rs1 drive1 p1 50 noisy=0
xbin p1 rf_in 0 board_in
xbout rf_out 0 board_out
rl2 rf_out 0 50 noisy=0

* DUT
* The detector is held in reset as in the sparam bench, so it loads the tank
* with its follower gate and nothing else.
vsup vdd 0 {vdd}
xdut rf_in rf_out dcode3 dcode2 dcode1 dcode0 dsample_a dsample_b ddet_reset dcompare da_above_b vdd 0 rapidtune_lna
vc3 dcode3 0 dc 0
vc2 dcode2 0 dc 0
vc1 dcode1 0 dc 0
vc0 dcode0 0 dc 0
vsa dsample_a 0 dc 0
vsb dsample_b 0 dc 0
vdr ddet_reset 0 dc {vdd}
vcmp dcompare 0 dc 0

.control
set num_threads=1
* Vectors that outlive the analyses are kept in the const plot.
op
let supply_op = v(vdd)
setplot const
let supply = op1.supply_op
let s21 = vector(16)
let code = 0
while code < 16
  let level0 = supply * (code % 2)
  let level1 = supply * (floor(code / 2) % 2)
  let level2 = supply * (floor(code / 4) % 2)
  let level3 = supply * (floor(code / 8) % 2)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  ac lin 1 866e6 866e6
  let gain = db(2 * v(rf_out))
  let s21[code] = gain
  destroy all
  setplot const
  let code = code + 1
end
let best = 0
let code = 1
while code < 16
  if s21[code] > s21[best]
    let best = code
  end
  let code = code + 1
end

* BEST CODE
let level0 = supply * (best % 2)
let level1 = supply * (floor(best / 2) % 2)
let level2 = supply * (floor(best / 4) % 2)
let level3 = supply * (floor(best / 8) % 2)
alter vc0 dc = $&level0
alter vc1 dc = $&level1
alter vc2 dc = $&level2
alter vc3 dc = $&level3
ac lin 1 866e6 866e6
let reflection = 2 * v(p1) - 1
let s11_re = real(reflection)
let s11_im = imag(reflection)
let s11_db = db(reflection)
set s11_re = "$&s11_re"
set s11_im = "$&s11_im"
set s11_db = "$&s11_db"
* Noise needs the Sparse solver.
option sparse
noise v(rf_out) vs1 lin 3 865e6 867e6
* The deck's only noise run: noise1 holds its spectrum, noise2 the integral.
setplot noise1
let nf_all = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_db = nf_all[1]
set nf_db = "$&nf_db"
setplot const
let s21_db = s21[best]
echo "best_code = $&best"
echo "s21_db = $&s21_db"
echo "nf_db = $nf_db"
echo "s11_db = $s11_db"
echo "s11_re = $s11_re"
echo "s11_im = $s11_im"
.endc
.end
