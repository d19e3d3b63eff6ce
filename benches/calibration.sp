calibration: the whole LNA through start-up, with the tuning logic in d_cosim
.include circuits/rapidtune_lna.spice
.include benches/board.spice
.param start_code=0
.param carrier_dbm=-25

* DUT
xdut rf_in rf_out dcode3 dcode2 dcode1 dcode0 dsample_a dsample_b ddet_reset dcompare da_above_b vdd 0 rapidtune_lna

* SUPPLY AND RESET
vsup vdd 0 pwl(0 0 1u {vdd})
vrst rst_n 0 pwl(0 0 2u 0 2.001u {vdd})

* READER CARRIER
* Available power from 50 ohm, as peak EMF: -25 dBm is 35.57 mV.
vrf drive 0 sin(0 {sqrt(0.4*pwr(10, carrier_dbm/10))} 866e6)
rs drive p1 50
xbin p1 rf_in 0 board_in
xbout rf_out 0 board_out
rl rf_out 0 50

* CLOCK
* 20 MHz from 100 ohm with 1 ns edges, through a kit inverter; rising edges of clk
* fall at 25 ns, 75 ns and so on, away from the reset release. The inverter has a
* supply of its own, so that vsup and power_mw count the IP alone.
vbench vdd_bench 0 pwl(0 0 1u {vdd})
vclk clk_drive 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_drive clk_in 100
xclk clk_in 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__inv_2

* START CODE
vs3 s3 0 {vdd*floor(start_code/8)}
vs2 s2 0 {vdd*(floor(start_code/4)-2*floor(start_code/8))}
vs1 s1 0 {vdd*(floor(start_code/2)-2*floor(start_code/4))}
vs0 s0 0 {vdd*(start_code-2*floor(start_code/2))}

* TUNING LOGIC
aadc [da_above_b s3 s2 s1 s0 rst_n clk] [g_ab g_s3 g_s2 g_s1 g_s0 g_rst g_clk] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
afsm [g_ab g_s3 g_s2 g_s1 g_s0 g_rst g_clk] [g_tuned g_done g_cmp g_dr g_sb g_sa g_c3 g_c2 g_c1 g_c0] tune_fsm
.model tune_fsm d_cosim simulation="ivlng" sim_args=["build/rtl/tune_fsm.vvp"] delay=100p
adac [g_cmp g_dr g_sb g_sa g_c3 g_c2 g_c1 g_c0 g_done g_tuned] [dcompare ddet_reset dsample_b dsample_a dcode3 dcode2 dcode1 dcode0 done tuned] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

.options interp
.save v(vdd) v(rst_n) v(done) v(tuned) i(vsup) v(xdut.xdet.det) v(xdut.hold_a) v(xdut.hold_b) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)

* STRESS READ-OUT
* Terminals of the devices on and coupled to the tank, read by rapidtune.calibration.read_stress.
.save v(xdut.tank) v(xdut.vcas) v(xdut.xcore.mid) v(xdut.xdet.follower_drain) v(xdut.xdet.gate)
.save v(xdut.xcore.gate) v(xdut.src) v(xdut.det_reset) v(xdut.xdet.floor)
.save v(xdut.xcore.xbank.n0) v(xdut.xcore.xbank.n1) v(xdut.xcore.xbank.n2) v(xdut.xcore.xbank.n3)
.save v(xdut.xcore.xbank.g0) v(xdut.xcore.xbank.g1) v(xdut.xcore.xbank.g2) v(xdut.xcore.xbank.g3)
.control
* Stop 0.3 us after done; a search that never ends runs out at 6.5 us.
stop when v(done) > 0.9
tran 100p 6.5u 0 25p
let tdone = time[length(time)-1]
let tend = tdone + 0.3e-6
delete all
stop when time > $&tend
resume
wrdata calibration_tran.txt v(vdd) v(rst_n) v(done) v(tuned) i(vsup) v(xdut.hold_a) v(xdut.hold_b) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(xdut.xdet.det)

* Stress read-out, with a header of vector names
set wr_singlescale
set wr_vecnames
wrdata calibration_stress.txt v(done) v(vdd) v(xdut.xcore.gate) v(xdut.src) v(xdut.det_reset) v(xdut.xdet.floor) v(xdut.tank) v(xdut.vcas) v(xdut.xcore.mid) v(xdut.xdet.follower_drain) v(xdut.xdet.gate) v(xdut.xdet.det) v(xdut.xcore.xbank.n0) v(xdut.xcore.xbank.n1) v(xdut.xcore.xbank.n2) v(xdut.xcore.xbank.n3) v(xdut.xcore.xbank.g0) v(xdut.xcore.xbank.g1) v(xdut.xcore.xbank.g2) v(xdut.xcore.xbank.g3)
unset wr_singlescale
unset wr_vecnames
.endc
.end
