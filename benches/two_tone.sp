two_tone: input IP3 of the LNA at the best bank code
.include circuits/rapidtune_lna.spice
.include benches/board.spice

* DUT
xdut rf_in rf_out dcode3 dcode2 dcode1 dcode0 dsample_a dsample_b ddet_reset dcompare da_above_b vdd 0 rapidtune_lna
vsup vdd 0 {vdd}
vc3 dcode3 0 dc 0
vc2 dcode2 0 dc 0
vc1 dcode1 0 dc 0
vc0 dcode0 0 dc 0
vsa dsample_a 0 dc 0
vsb dsample_b 0 dc 0
vdr ddet_reset 0 dc {vdd}
vcmp dcompare 0 dc 0

* TONES
* 860 and 870 MHz at -27 dBm available each (28.25 mV peak of EMF), on a 5 MHz grid so
* that a 200 ns window holds whole periods of both tones and their third-order products.
vt1 drive mid sin(0 28.25m 860e6) ac 1
vt2 mid 0 sin(0 28.25m 870e6)
rs drive p1 50
xbin p1 rf_in 0 board_in
xbout rf_out 0 board_out
rl rf_out 0 50

.options reltol=1e-5
.control
op
let vddv = v(vdd)
set vddval = $&vddv
set bestmag = 0
set bestcode = 0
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
  ac lin 1 866e6 866e6
  let m = mag(v(rf_out))
  if m > $bestmag
    set bestmag = $&m
    set bestcode = $code
  end
  destroy all
end
let c = $bestcode
let x0 = (c - 2*floor(c/2)) * $vddval
let x1 = (floor(c/2) - 2*floor(c/4)) * $vddval
let x2 = (floor(c/4) - 2*floor(c/8)) * $vddval
let x3 = floor(c/8) * $vddval
alter vc0 dc = $&x0
alter vc1 dc = $&x1
alter vc2 dc = $&x2
alter vc3 dc = $&x3
echo "two_tone_code = $bestcode"
tran 25p 300n 0 25p
linearize v(rf_out)
wrdata two_tone.txt v(rf_out)
.endc
.end
