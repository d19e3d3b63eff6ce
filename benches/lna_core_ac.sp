* lna_core small-signal, noise, tank tuning and bank gate edge
.include circuits/inductors.spice
.include circuits/lna_core.spice

* Lg and Ls as printed by python -m rapidtune.size
.param lg=44.8n ls=3.32n ld=12n vcas_bias=1.2

* SUPPLY AND BIAS STAND-INS
vsup vdd 0 {vdd}
vcs vcas 0 {vcas_bias}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* S-PARAMETER COPY
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
xlg_s p1 in_s lumped_inductor l={lg} q=40 f0=866e6
cpi_s in_s 0 0.2p
xcore_s in_s out_s tank_s src_s bias_s vcas code3 code2 code1 code0 vdd 0 lna_core
xls_s src_s srcr_s lumped_inductor l={ls} q=8 f0=866e6
vsense srcr_s 0 0
xld_s vdd tank_s lumped_inductor l={ld} q=8 f0=866e6
cdet_s tank_s 0 20f
ib_s vdd bias_s 150u
cpo_s out_s 0 0.2p
vp2 out_s 0 dc 0 ac 0 portnum 2 z0 50

* NOISE COPY
* Both terminations are noiseless, so inoise is the noise added by the amplifier
* referred to the source EMF, and NF follows for a 290 K source at any temperature.
vsrc e_n 0 dc 0 ac 1
rsrc e_n p_n 50 noisy=0
xlg_n p_n in_n lumped_inductor l={lg} q=40 f0=866e6
cpi_n in_n 0 0.2p
xcore_n in_n out_n tank_n src_n bias_n vcas code3 code2 code1 code0 vdd 0 lna_core
xls_n src_n 0 lumped_inductor l={ls} q=8 f0=866e6
xld_n vdd tank_n lumped_inductor l={ld} q=8 f0=866e6
cdet_n tank_n 0 20f
ib_n vdd bias_n 150u
cpo_n out_n 0 0.2p
rload_n out_n 0 50 noisy=0

* TANK COPY, DRIVEN FROM THE DRAIN SIDE
rsrc_t p_t 0 50
xlg_t p_t in_t lumped_inductor l={lg} q=40 f0=866e6
cpi_t in_t 0 0.2p
xcore_t in_t out_t tank_t src_t bias_t vcas code3 code2 code1 code0 vdd 0 lna_core
xls_t src_t 0 lumped_inductor l={ls} q=8 f0=866e6
xld_t vdd tank_t lumped_inductor l={ld} q=8 f0=866e6
cdet_t tank_t 0 20f
ib_t vdd bias_t 150u
cpo_t out_t 0 0.2p
rload_t out_t 0 50
iprobe_t 0 tank_t dc 0 ac 1

* BANK ALONE, FOR ITS Q
vbank tank_b 0 dc {vdd} ac 1
xbank_b tank_b code3 code2 code1 code0 vdd 0 cap_bank

* STRESS COPY
* A -20 dBm carrier (63.2 mV peak EMF from 50 ohm) with the bank at the best code, for the
* terminal voltages of M2 and the bank switches in steady state.
vrf_x drive_x 0 dc 0 sin(0 63.246m 866e6)
rsrc_x drive_x p_x 50
xlg_x p_x in_x lumped_inductor l={lg} q=40 f0=866e6
cpi_x in_x 0 0.2p
xcore_x in_x out_x tank_x src_x bias_x vcas code3_x code2_x code1_x code0_x vdd 0 lna_core
xls_x src_x 0 lumped_inductor l={ls} q=8 f0=866e6
xld_x vdd tank_x lumped_inductor l={ld} q=8 f0=866e6
cdet_x tank_x 0 20f
ib_x vdd bias_x 150u
cpo_x out_x 0 0.2p
rload_x out_x 0 50
vx3 code3_x 0 0
vx2 code2_x 0 0
vx1 code1_x 0 0
vx0 code0_x 0 0

* GATE EDGE, BIT 3 FROM A KIT BUFFER
vstep step_e 0 pwl(0 0 5n 0 5.3n {vdd} 60n {vdd} 60.3n 0)
rstep step_e a_e 100
xbuf a_e 0 0 vdd vdd code3_e sky130_fd_sc_hd__buf_2
rsrc_e p_e 0 50
xlg_e p_e in_e lumped_inductor l={lg} q=40 f0=866e6
cpi_e in_e 0 0.2p
xcore_e in_e out_e tank_e src_e bias_e vcas code3_e 0 0 0 vdd 0 lna_core
xls_e src_e 0 lumped_inductor l={ls} q=8 f0=866e6
xld_e vdd tank_e lumped_inductor l={ld} q=8 f0=866e6
cdet_e tank_e 0 20f
ib_e vdd bias_e 150u
cpo_e out_e 0 0.2p
rload_e out_e 0 50

.control
* Vectors that outlive the analyses are kept in the const plot.
op
let supply_op = v(vdd)
let core_op = 1e3 * i(vsense)
let mid_op = v(xcore_s.mid)
let gate_op = v(xcore_s.gate)
setplot const
let supply = op1.supply_op
let core_ma = op1.core_op
let mid_v = op1.mid_op
let gate_v = op1.gate_op
let boltzmann = 1.380649e-23
let codes = 16
let f_tank = vector(16)
let q_tank = vector(16)
let s21 = vector(16)
let s11 = vector(16)
let s22 = vector(16)
let nf = vector(16)
let k_min = vector(16)
let q_bank = vector(16)
let swing = vector(16)

let code = 0
while code < codes
  let level0 = supply * (code % 2)
  let level1 = supply * (floor(code / 2) % 2)
  let level2 = supply * (floor(code / 4) % 2)
  let level3 = supply * (floor(code / 8) % 2)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3

  * S-parameters at 866 MHz
  sp lin 3 865e6 867e6
  let s21[code] = db(s_2_1[1])
  let s11[code] = db(s_1_1[1])
  let s22[code] = db(s_2_2[1])

  * Rollett K from 0.1 to 5 GHz
  sp lin 491 0.1e9 5e9
  let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
  let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1))
  let k_min[code] = vecmin(rollett)

  * Noise figure at 866 MHz, referred to a 290 K source
  noise v(out_n) vsrc lin 3 865e6 867e6
  setplot previous
  let nf_all = 10 * log10(1 + inoise_spectrum^2 / (4 * boltzmann * 290 * 50))
  let nf[code] = nf_all[1]

  * Tank resonance and loaded Q from the drain-side probe
  ac lin 1001 0.5e9 1.5e9
  let ztank = mag(v(tank_t))
  let zcorner = vecmax(ztank) / sqrt(2)
  meas ac f_res when vp(tank_t)=0 cross=1
  meas ac f_low when ztank=zcorner rise=1
  meas ac f_high when ztank=zcorner fall=1
  let f_tank[code] = f_res
  let q_tank[code] = f_res / (f_high - f_low)

  * Bank Q at 866 MHz (code 0 has no switch on, so it is reported apart)
  ac lin 3 865e6 867e6
  let ybank = -i(vbank)
  let q_all = imag(ybank) / real(ybank)
  let q_bank[code] = q_all[1]

  * Linear tank swing per volt of source EMF, from the noise copy
  let tank_gain = mag(v(tank_n))
  let swing[code] = tank_gain[1]

  destroy all
  setplot const
  let code = code + 1
end

* Best code and tuning figures
let best = 0
let code = 1
while code < codes
  if s21[code] > s21[best]
    let best = code
  end
  let code = code + 1
end
let step_min = 100
let step_max = 0
let monotonic = 1
let code = 1
while code < codes
  let step = 100 * (f_tank[code - 1] - f_tank[code]) / f_tank[code - 1]
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  if step <= 0
    let monotonic = 0
  end
  let code = code + 1
end

* Gate edge of bit 3
let level = 0
alter vc0 dc = $&level
alter vc1 dc = $&level
alter vc2 dc = $&level
alter vc3 dc = $&level
let level0 = supply * (best % 2)
let level1 = supply * (floor(best / 2) % 2)
let level2 = supply * (floor(best / 4) % 2)
let level3 = supply * (floor(best / 8) % 2)
alter vx0 dc = $&level0
alter vx1 dc = $&level1
alter vx2 dc = $&level2
alter vx3 dc = $&level3
let edge_low = 0.1 * supply
let edge_high = 0.9 * supply
tran 25p 110n
meas tran gate_rise trig v(xcore_e.xbank.g3) val=edge_low rise=1 targ v(xcore_e.xbank.g3) val=edge_high rise=1
meas tran gate_fall trig v(xcore_e.xbank.g3) val=edge_high fall=1 targ v(xcore_e.xbank.g3) val=edge_low fall=1
meas tran tank_max max v(tank_e) from=5n to=55n
meas tran tank_min min v(tank_e) from=60n to=110n

* Stress over the last 50 ns: the worst pair of each device, and the lowest switch drain
let m2_ds = v(tank_x) - v(xcore_x.mid)
let m2_gd = v(tank_x) - v(vcas)
let m2_gs = v(vcas) - v(xcore_x.mid)
meas tran m2_ds_max max m2_ds from=60n to=110n
meas tran m2_gd_max max m2_gd from=60n to=110n
meas tran m2_gs_max max m2_gs from=60n to=110n
meas tran m2_db_max max v(tank_x) from=60n to=110n
let bank_worst = 0
let drain_low = 10
foreach bit 0 1 2 3
  let drain = v(xcore_x.xbank.n{$bit})
  let gate = v(xcore_x.xbank.g{$bit})
  let pair_dg = abs(drain - gate)
  let pair_ds = abs(drain)
  let pair_gs = abs(gate)
  meas tran dg_peak max pair_dg from=60n to=110n
  meas tran ds_peak max pair_ds from=60n to=110n
  meas tran gs_peak max pair_gs from=60n to=110n
  meas tran drain_min min drain from=60n to=110n
  if dg_peak > bank_worst
    let bank_worst = dg_peak
  end
  if ds_peak > bank_worst
    let bank_worst = ds_peak
  end
  if gs_peak > bank_worst
    let bank_worst = gs_peak
  end
  if drain_min < drain_low
    let drain_low = drain_min
  end
end
let m2_worst = m2_ds_max
if m2_gd_max > m2_worst
  let m2_worst = m2_gd_max
end
if m2_gs_max > m2_worst
  let m2_worst = m2_gs_max
end
setplot const
let m2_pair_v = tran1.m2_worst
let m2_drain_bulk_v = tran1.m2_db_max
let bank_pair_v = tran1.bank_worst
let bank_drain_min_v = tran1.drain_low
let gate_rise_ns = tran1.gate_rise * 1e9
let gate_fall_ns = tran1.gate_fall * 1e9
let tank_kick_v = tran1.tank_max - supply
let tank_dip_v = supply - tran1.tank_min

* Report
let code = 0
while code < codes
  let f_mhz = f_tank[code] / 1e6
  let q_t = q_tank[code]
  let g21 = s21[code]
  let g11 = s11[code]
  let g22 = s22[code]
  let n_db = nf[code]
  let k_c = k_min[code]
  let q_b = q_bank[code]
  echo "code = $&code f_tank_mhz = $&f_mhz q_tank = $&q_t s21_db = $&g21 s11_db = $&g11 s22_db = $&g22 nf_db = $&n_db k_min = $&k_c q_bank = $&q_b"
  let code = code + 1
end
let s21_best_db = s21[best]
let s11_best_db = s11[best]
let s22_best_db = s22[best]
let nf_best_db = nf[best]
let q_tank_best = q_tank[best]
let swing_m25dbm_v = swing[best] * sqrt(3.1623e-6 * 8 * 50)
let swing_m20dbm_v = swing[best] * sqrt(10e-6 * 8 * 50)
let k_min_all = vecmin(k_min)
let q_bank_on = q_bank[1,15]
let q_bank_min = vecmin(q_bank_on)
let q_bank_off = q_bank[0]
let f_tank_code0_mhz = f_tank[0] / 1e6
let f_tank_code15_mhz = f_tank[15] / 1e6
echo "core_ma = $&core_ma"
echo "mid_v = $&mid_v"
echo "gate_v = $&gate_v"
echo "best_code = $&best"
echo "s21_best_db = $&s21_best_db"
echo "s11_best_db = $&s11_best_db"
echo "s22_best_db = $&s22_best_db"
echo "nf_best_db = $&nf_best_db"
echo "q_tank_best = $&q_tank_best"
echo "swing_m25dbm_v = $&swing_m25dbm_v"
echo "swing_m20dbm_v = $&swing_m20dbm_v"
echo "k_min = $&k_min_all"
echo "q_bank_min = $&q_bank_min"
echo "q_bank_off = $&q_bank_off"
echo "f_tank_code0_mhz = $&f_tank_code0_mhz"
echo "f_tank_code15_mhz = $&f_tank_code15_mhz"
echo "step_min_pct = $&step_min"
echo "step_max_pct = $&step_max"
echo "monotonic = $&monotonic"
echo "gate_rise_ns = $&gate_rise_ns"
echo "gate_fall_ns = $&gate_fall_ns"
echo "tank_kick_v = $&tank_kick_v"
echo "tank_dip_v = $&tank_dip_v"
echo "m2_pair_v = $&m2_pair_v"
echo "m2_drain_bulk_v = $&m2_drain_bulk_v"
echo "bank_pair_v = $&bank_pair_v"
echo "bank_drain_min_v = $&bank_drain_min_v"
.endc
.end
