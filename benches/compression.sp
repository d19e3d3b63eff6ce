compression: gain of the LNA at 866 MHz against the available carrier power
.include circuits/rapidtune_lna.spice
.include benches/board.spice
.param code=0

* DUT
* The code is held and the detector kept in reset, as after done.
xdut rf_in rf_out dcode3 dcode2 dcode1 dcode0 dsample_a dsample_b ddet_reset dcompare da_above_b vdd 0 rapidtune_lna
vsup vdd 0 {vdd}
vc3 dcode3 0 {vdd*floor(code/8)}
vc2 dcode2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 dcode1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 dcode0 0 {vdd*(code-2*floor(code/2))}
vsa dsample_a 0 dc 0
vsb dsample_b 0 dc 0
vdr ddet_reset 0 dc {vdd}
vcmp dcompare 0 dc 0

* CARRIER
* The loop sets the peak EMF of each available power (-25 dBm is 35.57 mV).
vrf drive 0 dc 0 sin(0 1m 866e6)
rs drive p1 50
xbin p1 rf_in 0 board_in
xbout rf_out 0 board_out
rl rf_out 0 50

.save v(rf_out)
.control
* 30 ns to settle, then 20 carrier cycles (23.09 ns) and a little more
foreach dbm -40 -30 -20 -15 -12 -10 -8 -5
  let emf = sqrt(0.4*10^($dbm/10))
  alter @vrf[sin] = [ 0 $&emf 866e6 ]
  echo "input_dbm = $dbm"
  tran 25p 53.5n 29n 25p
  wrdata compression_{$dbm}.txt v(rf_out)
  destroy all
end
.endc
.end
