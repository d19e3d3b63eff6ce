datasheet_rf: S-parameters and noise of the LNA at every bank code, 600 to 1200 MHz
.include circuits/rapidtune_lna.spice
.include benches/board.spice

* PORTS
* Both terminations are noiseless, so inoise is the LNA's own noise and NF refers
* to the standard source at 290 K whatever the circuit temperature.
vs1 drive1 0 dc 0 ac 1
rs1 drive1 p1 50 noisy=0
xbin p1 rf_in 0 board_in
xbout rf_out 0 board_out
rl2 rf_out drive2 50 noisy=0
vs2 drive2 0 dc 0 ac 0

* DUT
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

  * forward
  alter vs1 acmag = 1
  alter vs2 acmag = 0
  ac lin 1 866e6 866e6
  wrdata ds_{$code}_f866.txt real(v(p1)) imag(v(p1)) real(v(rf_out)) imag(v(rf_out))
  ac lin 121 600e6 1200e6
  wrdata ds_{$code}_fband.txt real(v(p1)) imag(v(p1)) real(v(rf_out)) imag(v(rf_out))
  noise v(rf_out) vs1 lin 1 866e6 866e6
  wrdata ds_{$code}_noise866.txt inoise_spectrum
  destroy all
  * A swept .noise leaves its integrated plot current, so the spectrum is picked by name.
  noise v(rf_out) vs1 lin 121 600e6 1200e6
  setplot noise1
  wrdata ds_{$code}_noiseband.txt inoise_spectrum
  destroy all

  * reverse
  alter vs1 acmag = 0
  alter vs2 acmag = 1
  ac lin 1 866e6 866e6
  wrdata ds_{$code}_r866.txt real(v(p1)) imag(v(p1)) real(v(rf_out)) imag(v(rf_out))
  ac lin 121 600e6 1200e6
  wrdata ds_{$code}_rband.txt real(v(p1)) imag(v(p1)) real(v(rf_out)) imag(v(rf_out))
  destroy all
end
.endc
.end
