core: S21 at 866 MHz of lna_core at its best bank code, in the whole receiver
.include circuits/rapidtune_lna.spice
.include circuits/bias_gen.spice
.include circuits/peak_detector.spice
.include circuits/strongarm.spice
.include benches/board.spice

* PORTS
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
let s21_db = s21[best]
echo "best_code = $&best"
echo "s21_db = $&s21_db"
.endc
.end
