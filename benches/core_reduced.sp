core_reduced: the reduced netlist of lna_core beside the RC extraction, S21, NF and S11 at 866 MHz
.include circuits/inductors.spice
.include circuits/bias_gen.spice
.include circuits/peak_detector.spice
.include circuits/strongarm.spice
.include benches/board.spice
.include build/layout/lna_core_reduced.spice

.options klu

* FIXTURE
* Each copy of the core has the receiver's Ls, Ld, bias and detector, with the
* detector held in reset so that it loads the tank with its follower gate alone.
.subckt fixture rf_in rf_out code3 code2 code1 code0 vdd vss
xcore rf_in rf_out tank src ibias vcas code3 code2 code1 code0 vdd vss lna_core
xls src vss lumped_inductor l=3.33n q=8
xld vdd tank lumped_inductor l=11.7n q=8
xbias ibias vcas ibias_det vdd vss bias_gen
xdet tank vdd vss vss hold_a hold_b ibias_det ibias_cmp vdd vss peak_detector
xcmp hold_a hold_b vss a_above_b ibias_cmp vdd vss strongarm
.ends fixture

.subckt fixture_reduced rf_in rf_out code3 code2 code1 code0 vdd vss
xcore rf_in rf_out tank src ibias vcas code3 code2 code1 code0 vdd vss lna_core_reduced
xls src vss lumped_inductor l=3.33n q=8
xld vdd tank lumped_inductor l=11.7n q=8
xbias ibias vcas ibias_det vdd vss bias_gen
xdet tank vdd vss vss hold_a hold_b ibias_det ibias_cmp vdd vss peak_detector
xcmp hold_a hold_b vss a_above_b ibias_cmp vdd vss strongarm
.ends fixture_reduced

* PORTS
* Noiseless terminations, so NF refers to the standard source at 290 K.
vs1 drive1 0 dc 0 ac 1
rs1 drive1 p1 50 noisy=0
xbin1 p1 in1 0 board_in
xbout1 out1 0 board_out
rl1 out1 0 50 noisy=0

vs2 drive2 0 dc 0 ac 1
rs2 drive2 p2 50 noisy=0
xbin2 p2 in2 0 board_in
xbout2 out2 0 board_out
rl2 out2 0 50 noisy=0

* DUTS
vsup vdd 0 {vdd}
xrc in1 out1 code3 code2 code1 code0 vdd 0 fixture
xreduced in2 out2 code3 code2 code1 code0 vdd 0 fixture_reduced
vc3 code3 0 dc 0
vc2 code2 0 dc 0
vc1 code1 0 dc 0
vc0 code0 0 dc 0

.control
set num_threads=1
op
let supply_op = v(vdd)
setplot const
let supply = op1.supply_op
let s21_rc = vector(16)
let s21_reduced = vector(16)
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
  let gain_rc = db(2 * v(out1))
  let gain_reduced = db(2 * v(out2))
  let s21_rc[code] = gain_rc
  let s21_reduced[code] = gain_reduced
  destroy all
  setplot const
  let code = code + 1
end
let best = 0
let code = 1
while code < 16
  if s21_rc[code] > s21_rc[best]
    let best = code
  end
  let code = code + 1
end

* AT THE RC NETLIST'S BEST CODE
let level0 = supply * (best % 2)
let level1 = supply * (floor(best / 2) % 2)
let level2 = supply * (floor(best / 4) % 2)
let level3 = supply * (floor(best / 8) % 2)
alter vc0 dc = $&level0
alter vc1 dc = $&level1
alter vc2 dc = $&level2
alter vc3 dc = $&level3
ac lin 1 866e6 866e6
let s11_rc = 2 * v(p1) - 1
let s11_reduced = 2 * v(p2) - 1
let s11_gap = mag(s11_reduced - s11_rc)
let s11_rc_db = db(s11_rc)
let s11_reduced_db = db(s11_reduced)
set s11_diff = "$&s11_gap"
set s11_rc_db = "$&s11_rc_db"
set s11_reduced_db = "$&s11_reduced_db"

* Noise needs the Sparse solver. Each run drives one copy, so the other's
* source is silenced first.
option sparse
alter vs2 acmag = 0
noise v(out1) vs1 lin 3 865e6 867e6
setplot noise1
let nf_all = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_rc = nf_all[1]
alter vs2 acmag = 1
alter vs1 acmag = 0
noise v(out2) vs2 lin 3 865e6 867e6
setplot noise3
let nf_all = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_reduced = nf_all[1]

setplot const
let s21_gap = abs(s21_reduced[best] - s21_rc[best])
let nf_rc = noise1.nf_rc
let nf_reduced = noise3.nf_reduced
let nf_gap = abs(nf_reduced - nf_rc)
let s21_rc_best = s21_rc[best]
let s21_reduced_best = s21_reduced[best]
echo "best_code = $&best"
echo "s21_rc_db = $&s21_rc_best"
echo "s21_reduced_db = $&s21_reduced_best"
echo "s21_diff_db = $&s21_gap"
echo "nf_rc_db = $&nf_rc"
echo "nf_reduced_db = $&nf_reduced"
echo "nf_diff_db = $&nf_gap"
echo "s11_rc_db = $s11_rc_db"
echo "s11_reduced_db = $s11_reduced_db"
echo "s11_diff = $s11_diff"
.endc
.end
