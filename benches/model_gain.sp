model_gain: S21 and tank voltage of the LNA over frequency at every bank code
.include circuits/rapidtune_lna.spice
.include benches/board.spice

* PORTS
vs1 drive1 0 dc 0 ac 1
rs1 drive1 p1 50
xbin p1 rf_in 0 board_in
xbout rf_out 0 board_out
rl2 rf_out 0 50

* DUT
* The detector stays in reset, as in the sparam bench and after done.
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
op
let vddv = v(vdd)
set vddval = $&vddv
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $code
  let x0 = (c - 2*floor(c/2)) * $vddval
  let x1 = (floor(c/2) - 2*floor(c/4)) * $vddval
  let x2 = (floor(c/4) - 2*floor(c/8)) * $vddval
  let x3 = floor(c/8) * $vddval
  alter vc0 dc = $&x0
  alter vc1 dc = $&x1
  alter vc2 dc = $&x2
  alter vc3 dc = $&x3
  ac lin 69 696e6 1036e6
  wrdata gain_{$code}.txt real(v(rf_out)) imag(v(rf_out)) real(v(xdut.tank)) imag(v(xdut.tank))
  destroy all
end
.endc
.end
