import math
import re
import sys

import numpy as np

from rapidtune import tables
from rapidtune.corners import header
from rapidtune.tables import SimulationError

# DESIGN TARGETS
FREQUENCY = 866e6
OMEGA = 2 * math.pi * FREQUENCY
SOURCE_RESISTANCE = 50.0
CORE_CURRENT = 1.5e-3
MIRROR_RATIO = 10
PORT_RESISTANCE = 45.0      # seen through Lg; gives the top level's Ls of 3.33 nH at L = 0.5
GAIN_TARGET_DB = 11.0       # calibrated S21 at the best code, tank ideally tuned
MIM_SHARE_MAX = 0.30        # Ce as a fraction of Ct
FINGER_WIDTH = 2.5         # a quarter of the gate poly resistance of 5 um fingers
PAD_CAPACITANCE = 0.2e-12
INPUT_COUPLING = 3.0e-12    # Cin, large against Ct
# The drawn core adds about 28 fF from gate to src in Magic's extraction (M1's
# strap beside its source bar, and the fingers beside their source stripes), in
# parallel with Ce, so Ce is drawn that much smaller less a margin.
GATE_SOURCE_WIRING = 25e-15
BIAS_RESISTANCE = 20e3      # Rg, short enough for the gate to settle within 1 us of power-up
M1_VDS = 0.6
VCAS = 1.2
CANDIDATE_LENGTHS = (0.5,)  # in stronger inversion gm1 follows the bias's 1/Rb over temperature
VCAS_TOLERANCE = 0.1        # bias_gen's vcas accuracy
MIRROR_ERROR_MAX = 0.05     # core current change over that tolerance

# CASCODE DEVICE
M2_DEVICE = "nfet_01v8_lvt"
M2_LENGTH = 0.15
M2_WIDTH = 300.0
M2_VDS = 0.6

# INDUCTORS
BOARD_LG = 44.4e-9          # off chip, benches/board.spice
LG_TOLERANCE = 0.05         # a candidate needing another Lg detunes the input
LG_Q = 40.0
LS_Q = 8.0
LD = 12e-9
LD_Q = 8.0

# TANK BUDGET
TANK_Q = 3.3                # omega*C/G at the best code
RD_SHARE = 0.28             # of the tank loss conductance
OTHER_SHARE = 0.05          # bank, M2 drain and pull-ups, from the tank probe at tt
TAP_SHUNT = 6.0e-12         # C2
RD_WIDTH = 1.41             # equal to Rb in bias_gen
RD_SEGMENTS = 4

# LONG-CHANNEL NOISE MODEL
GAMMA = 2.0 / 3.0
DELTA = 4.0 / 3.0
ALPHA = 1.0
CORRELATION = 0.395j       # gate and drain noise currents, both into the device

# KIT PASSIVES
MIM_DENSITY = 2e-15         # F/um2
MIM_GROWTH = 0.15           # um added to each side by the model
RES_SHEET = 325.0           # ohm/sq, res_high_po body
RES_HEAD = 345.8312         # ohm*um, one head
RES_LENGTH_GROWTH = 0.247

RESISTOR_CORNERS = {"high": 370.0, "low": 277.0}


def zin_equation_1(gm1, ct, ls, gm2, gds1):
    """Equation (1): input resistance at resonance with M1's finite output conductance."""
    return (gm1 / ct) * ls * gm2 / (gds1 + gm2)


def noise_transfers(omega, ct, gm1, r01, ls, lg, rs):
    """Short-circuit drain current of M1 per unit of the source EMF, of the drain
    noise current (drain to source) and of the induced gate noise current (gate to
    source), with r01 between drain and source and the drain at AC ground."""
    source_branch = rs + 1j * omega * lg
    ct_admittance = 1j * omega * ct
    ls_admittance = 1 / (1j * omega * ls)
    gds1 = 1 / r01
    nodal = np.array([[1 / source_branch + ct_admittance, -ct_admittance],
                      [-ct_admittance - gm1, ct_admittance + gm1 + gds1 + ls_admittance]])
    transfers = []
    for excitation, channel in (((1 / source_branch, 0), 0), ((0, 1), 1), ((-1, 1), 0)):
        gate, source = np.linalg.solve(nodal, np.array(excitation, dtype=complex))
        transfers.append(gm1 * (gate - source) + channel - gds1 * source)
    return tuple(transfers)


def noise_factor_equation_3(omega, cgs1, ct, gm1, r01, ls, lg, rs):
    """Equation (3), term by term.

    The gate and drain terms are the paper's closed forms. The correlation term is
    the cross term 2 Re{c* Hd Hg*} of the same short-circuit analysis, scaled like
    the other two, because the printed form has no real reading.
    """
    feedback = ls * (1 + gm1 * rs) + gm1 * r01 * (lg + ls)
    a_term = (gm1 * r01 ** 2 * rs - omega ** 2 * ls * (ls + gm1 * r01 * (ls + lg))) ** 2
    b_term = omega ** 2 * r01 ** 2 * feedback ** 2
    x_term = omega * ls + gm1 * r01 / (omega * ct)
    tuning = (1 - omega ** 2 * ct * (lg + ls)) ** 2 + omega ** 2 * ct ** 2 * rs ** 2

    gate = (DELTA * ALPHA / 5) * omega ** 2 * cgs1 ** 2 / (rs * gm1) * (a_term + b_term) / (
        omega ** 2 * ct ** 2 * (r01 ** 2 + omega ** 2 * ls ** 2) * x_term ** 2)
    drain = GAMMA * gm1 / (ALPHA * rs) * r01 ** 2 * tuning / (omega ** 2 * ct ** 2 * x_term ** 2)

    source, drain_noise, gate_noise = noise_transfers(omega, ct, gm1, r01, ls, lg, rs)
    cross = (CORRELATION.conjugate() * drain_noise * gate_noise.conjugate()).real
    correlation = 2 * cross * omega * cgs1 * math.sqrt(GAMMA * DELTA / 5) / (abs(source) ** 2 * rs)
    return 1 + gate + drain + correlation, {"gate": gate, "drain": drain, "correlation": correlation}


def inductor(l_value, q):
    return complex(OMEGA * l_value / q, OMEGA * l_value)


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def mim_side(capacitance):
    return round(math.sqrt(capacitance / MIM_DENSITY) - MIM_GROWTH, 2)


def mim_value(side):
    return MIM_DENSITY * (side + MIM_GROWTH) ** 2


def res_width_eff(width):
    return width - 0.001 - 0.0672 * max(0.69 - width, 0)


def res_length(resistance, width):
    width_eff = res_width_eff(width)
    head = RES_HEAD / (width_eff + 0.1558)
    return round((resistance - head) * width_eff / RES_SHEET - RES_LENGTH_GROWTH, 2)


def res_value(length, width):
    width_eff = res_width_eff(width)
    return RES_HEAD / (width_eff + 0.1558) + RES_SHEET * (length + RES_LENGTH_GROWTH) / width_eff


def point_at_density(table, length, vds, density):
    select = np.isclose(table["l"], length) & np.isclose(table["vds"], vds)
    rows = {name: values[select] for name, values in table.items()}
    order = np.argsort(rows["vgs"])
    rows = {name: values[order] for name, values in rows.items()}
    key = np.log(np.maximum(rows["id_per_w"], 1e-18))
    if not key[0] < math.log(density) < key[-1]:
        raise ValueError(f"current density {density:.3g} A/um outside the table")
    return {name: float(np.interp(math.log(density), key, values)) for name, values in rows.items()}


def mirrored_current(table, length, width, m2_table, ls):
    """Core current from the W1/10 mirror at 150 uA.

    M1 runs below ten times the reference because the DC resistance of Ls lifts its
    source and its drain sits below the diode voltage of M3.
    """
    reference = CORE_CURRENT / MIRROR_RATIO
    diode = point_at_density(table, length, M1_VDS, reference / (width / MIRROR_RATIO))
    current = CORE_CURRENT
    for _ in range(20):
        point = point_at_density(table, length, M1_VDS, current / width)
        cascode_vgs = point_at_density(m2_table, M2_LENGTH, M2_VDS, current / M2_WIDTH)["vgs"]
        source = current * OMEGA * ls / LS_Q
        drain_source = VCAS - cascode_vgs - source
        error = point["gm_id"] * source - point["gds_per_w"] * width * (drain_source - diode["vgs"]) / current
        current = CORE_CURRENT * (1 - error)
    return current


def input_stage(device, table, length, width, current=CORE_CURRENT):
    fingers = int(round(width / FINGER_WIDTH))
    point = point_at_density(table, length, M1_VDS, current / width)
    gm1 = point["gm_id"] * current
    cgs1 = point["cgs_per_w"] * width
    cgd1 = point["cgd_per_w"] * width
    cgb1 = (point["cgg_per_w"] - point["cgs_per_w"] - point["cgd_per_w"]) * width
    gds1 = point["gds_per_w"] * width
    return {"device": device, "length": length, "width": width, "fingers": fingers,
            "current": current, "gm_id": point["gm_id"], "vgs": point["vgs"], "gm1": gm1,
            "cgs1": cgs1, "cgd1": cgd1, "cgb1": cgb1, "gds1": gds1}


def cascode(table, current=CORE_CURRENT):
    point = point_at_density(table, M2_LENGTH, M2_VDS, current / M2_WIDTH)
    return {"gm2": point["gm_id"] * current, "cgs2": point["cgs_per_w"] * M2_WIDTH,
            "cgb2": (point["cgg_per_w"] - point["cgs_per_w"] - point["cgd_per_w"]) * M2_WIDTH}


def tank_design():
    g_total = 1 / (TANK_Q * OMEGA * LD)
    z_ld = inductor(LD, LD_Q)
    g_ld = (1 / z_ld).real
    g_rd = RD_SHARE * g_total
    g_load = g_total * (1 - RD_SHARE - OTHER_SHARE) - g_ld
    segment = res_length(RD_SEGMENTS / g_rd, RD_WIDTH)
    rd = res_value(segment, RD_WIDTH) / RD_SEGMENTS

    load = parallel(complex(SOURCE_RESISTANCE, 0), 1 / complex(0, OMEGA * (TAP_SHUNT + PAD_CAPACITANCE)))
    low, high = 0.1e-12, 5e-12
    for _ in range(60):
        series = 0.5 * (low + high)
        conductance = (1 / (1 / complex(0, OMEGA * series) + load)).real
        if conductance < g_load:
            low = series
        else:
            high = series
    return {"g_total": g_total, "g_ld": g_ld, "g_rd": 1 / rd, "g_load": g_load, "rd": rd,
            "rd_segment_length": segment, "tap_series": mim_value(mim_side(series)),
            "tap_series_side": mim_side(series), "tap_shunt_side": mim_side(TAP_SHUNT)}


def network(stage, m2, ce, ls, lg):
    """Input network at 866 MHz: port impedance through Lg and drain current per volt of EMF."""
    ct = stage["cgs1"] + ce
    gm1, gm2, gds1 = stage["gm1"], m2["gm2"], stage["gds1"]
    z_ls = inductor(ls, LS_Q)
    z_ct = 1 / complex(0, OMEGA * ct)
    branch = z_ct + z_ls + gm1 * z_ls * z_ct * gm2 / (gds1 + gm2)
    mid = m2["cgs2"] + m2["cgb2"] + stage["cgd1"]
    mid_gain = gm1 / (gm2 + gds1 + complex(0, OMEGA * mid))
    miller = stage["cgd1"] * (1 + mid_gain * z_ct / branch)
    admittance = 1 / branch + complex(0, OMEGA) * (miller + stage["cgb1"]) + 1 / BIAS_RESISTANCE
    gate = 1 / admittance
    coupled = gate + 1 / complex(0, OMEGA * INPUT_COUPLING)
    at_pad = parallel(coupled, 1 / complex(0, OMEGA * PAD_CAPACITANCE))
    port = at_pad + inductor(lg, LG_Q)

    current = 1 / (SOURCE_RESISTANCE + port)
    v_pad = current * at_pad
    v_gate = v_pad * gate / coupled
    v_gs = v_gate / branch * z_ct
    drain = gm1 * v_gs * gm2 / (gm2 + gds1 + complex(0, OMEGA * mid))
    return {"port": port, "at_pad": at_pad, "coupled": coupled, "drain": drain, "ct": ct}


def solve_inductors(stage, m2, ce):
    """Ls for the port resistance, Lg for zero port reactance."""
    def lg_for(ls):
        reactance = network(stage, m2, ce, ls, 0.0)["port"].imag
        return -reactance / OMEGA

    def port_resistance(ls):
        return network(stage, m2, ce, ls, lg_for(ls))["port"].real

    low, high = 0.05e-9, 12e-9
    if port_resistance(low) > PORT_RESISTANCE or port_resistance(high) < PORT_RESISTANCE:
        return None
    for _ in range(50):
        middle = 0.5 * (low + high)
        if port_resistance(middle) < PORT_RESISTANCE:
            low = middle
        else:
            high = middle
    ls = 0.5 * (low + high)
    lg = lg_for(ls)
    return (ls, lg) if lg > 0 else None


def gain_db(stage, m2, tank, ce, ls, lg):
    drain = network(stage, m2, ce, ls, lg)["drain"]
    power_gain = 4 * SOURCE_RESISTANCE * abs(drain) ** 2 * tank["g_load"] / tank["g_total"] ** 2
    return 10 * math.log10(power_gain)


def noise_figure(stage, ce, ls, lg):
    ct = stage["cgs1"] + ce
    factor, terms = noise_factor_equation_3(OMEGA, stage["cgs1"], ct, stage["gm1"], 1 / stage["gds1"],
                                            ls, lg, SOURCE_RESISTANCE)
    losses = (OMEGA * lg / LG_Q + OMEGA * ls / LS_Q) / SOURCE_RESISTANCE
    return 10 * math.log10(factor), 10 * math.log10(factor + losses), terms


def size_candidate(device, table, length, width, m2_table, tank):
    current = CORE_CURRENT
    ls = 0.0
    for _ in range(3):
        try:
            current = mirrored_current(table, length, width, m2_table, ls)
            stage = input_stage(device, table, length, width, current)
        except ValueError:
            return None
        m2 = cascode(m2_table, current)
        ce_max = MIM_SHARE_MAX / (1 - MIM_SHARE_MAX) * stage["cgs1"]

        def evaluate(ce):
            inductors = solve_inductors(stage, m2, ce)
            if inductors is None:
                return None
            return (gain_db(stage, m2, tank, ce, *inductors), *inductors)

        low_end = evaluate(0.0)
        high_end = evaluate(ce_max)
        if low_end is None or high_end is None or low_end[0] < GAIN_TARGET_DB:
            return None
        if high_end[0] > GAIN_TARGET_DB:
            ce = ce_max
        else:
            low, high = 0.0, ce_max
            for _ in range(40):
                middle = 0.5 * (low + high)
                result = evaluate(middle)
                if result is not None and result[0] > GAIN_TARGET_DB:
                    low = middle
                else:
                    high = middle
            ce = low
        ce = mim_value(mim_side(ce)) if ce > 10e-15 else 0.0
        gain, ls, lg = evaluate(ce)
    if stage["gds1"] * VCAS_TOLERANCE / current > MIRROR_ERROR_MAX:
        return None
    nf_eq3, nf_total, terms = noise_figure(stage, ce, ls, lg)
    return {**stage, **m2, "ce": ce, "ls": ls, "lg": lg, "gain_db": gain,
            "nf_eq3_db": nf_eq3, "nf_db": nf_total, "terms": terms}


def optimise():
    tank = tank_design()
    best = None
    m2_table = tables.load_table(M2_DEVICE)
    for device in tables.DEVICES:
        table = tables.load_table(device)
        for length in CANDIDATE_LENGTHS:
            for width in np.arange(100.0, 1201.0, 50.0):
                candidate = size_candidate(device, table, length, float(width), m2_table, tank)
                if candidate is None or abs(candidate["lg"] / BOARD_LG - 1) > LG_TOLERANCE:
                    continue
                if best is None or candidate["nf_db"] < best["nf_db"]:
                    best = candidate
    if best is None:
        raise SimulationError("no M1 size meets the gain target with Ce within its MIM share and the board's Lg")
    return best, tank


def drawn_ce(design):
    return design["ce"] - GATE_SOURCE_WIRING


def core_lines(design, tank):
    geometry = tables.mos_geometry
    w1, nf1 = design["width"], design["fingers"]
    w3, nf3 = w1 / MIRROR_RATIO, nf1 // MIRROR_RATIO
    rows = {
        "xm1": f"w={w1:g} l={design['length']:g} nf={nf1} {geometry(w1, nf1)}",
        "xm3": f"w={w3:g} l={design['length']:g} nf={nf3} {geometry(w3, nf3)}",
        "xce": f"w={mim_side(drawn_ce(design))} l={mim_side(drawn_ce(design))}",
        "xrd": f"w={RD_WIDTH} l={tank['rd_segment_length']}",
        "xc1": f"w={tank['tap_series_side']} l={tank['tap_series_side']}",
        "xc2": f"w={tank['tap_shunt_side']} l={tank['tap_shunt_side']}",
    }
    return rows


def check_netlist(rows, design):
    text = (tables.ROOT / "circuits" / "lna_core.spice").read_text()
    mismatches = []
    for name, expected in rows.items():
        pattern = re.compile(rf"^{name}\S*\s.*$", re.MULTILINE)
        lines = pattern.findall(text)
        if not lines:
            mismatches.append(f"{name} missing")
            continue
        for line in lines:
            fields = dict(item.split("=", 1) for item in line.split(";")[0].split() if "=" in item)
            wanted = dict(item.split("=", 1) for item in expected.split())
            for key, value in wanted.items():
                if key not in fields or not math.isclose(float(fields[key]), float(value), rel_tol=1e-3):
                    mismatches.append(f"{line.split()[0]} {key}={fields.get(key)} (sizing gives {value})")
    device = f"sky130_fd_pr__{design['device']}"
    for name in ("xm1", "xm3"):
        line = re.search(rf"^{name}\s.*$", text, re.MULTILINE)
        if line and device + " " not in line.group(0) + " ":
            mismatches.append(f"{name} is not {device}")
    return mismatches


# NGSPICE CHECK
def verification_deck(header, lg, ls, bias_current):
    root = tables.ROOT
    return f"""* sized core check
{header}
.param vdd=1.8
.include {root / 'circuits' / 'inductors.spice'}
.include {root / 'circuits' / 'lna_core.spice'}
vsup vdd 0 {{vdd}}
vcs vcas 0 1.2
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
xlg_s p1 in_s lumped_inductor l={lg:.4g} q={LG_Q:g} f0={FREQUENCY:g}
cpi_s in_s 0 {PAD_CAPACITANCE:g}
xcore_s in_s out_s tank_s src_s bias_s vcas code3 code2 code1 code0 vdd 0 lna_core
xls_s src_s 0 lumped_inductor l={ls:.4g} q={LS_Q:g} f0={FREQUENCY:g}
xld_s vdd tank_s lumped_inductor l={LD:g} q={LD_Q:g} f0={FREQUENCY:g}
cdet_s tank_s 0 20f
ib_s vdd bias_s {bias_current:.5g}
cpo_s out_s 0 {PAD_CAPACITANCE:g}
vp2 out_s 0 dc 0 ac 0 portnum 2 z0 50

vz1 in_z 0 dc 0 ac 1 portnum 3 z0 50
xcore_z in_z out_z tank_z src_z bias_z vcas code3 code2 code1 code0 vdd 0 lna_core
xls_z src_z 0 lumped_inductor l={ls:.4g} q={LS_Q:g} f0={FREQUENCY:g}
xld_z vdd tank_z lumped_inductor l={LD:g} q={LD_Q:g} f0={FREQUENCY:g}
ib_z vdd bias_z {bias_current:.5g}
rload_z out_z 0 50

vsrc e_n 0 dc 0 ac 1
rsrc e_n p_n 50 noisy=0
xlg_n p_n in_n lumped_inductor l={lg:.4g} q={LG_Q:g} f0={FREQUENCY:g}
cpi_n in_n 0 {PAD_CAPACITANCE:g}
xcore_n in_n out_n tank_n src_n bias_n vcas code3 code2 code1 code0 vdd 0 lna_core
xls_n src_n 0 lumped_inductor l={ls:.4g} q={LS_Q:g} f0={FREQUENCY:g}
xld_n vdd tank_n lumped_inductor l={LD:g} q={LD_Q:g} f0={FREQUENCY:g}
cdet_n tank_n 0 20f
ib_n vdd bias_n {bias_current:.5g}
cpo_n out_n 0 {PAD_CAPACITANCE:g}
rload_n out_n 0 50 noisy=0

.control
op
let core_op = i(vsup)
setplot const
let boltzmann = 1.380649e-23
let code = 0
while code < 16
  let level0 = 1.8 * (code % 2)
  let level1 = 1.8 * (floor(code / 2) % 2)
  let level2 = 1.8 * (floor(code / 4) % 2)
  let level3 = 1.8 * (floor(code / 8) % 2)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  sp lin 3 865e6 867e6
  let s21_db = db(s_2_1[1])
  let s11_db = db(s_1_1[1])
  let zin_re = real(z_3_3[1])
  let zin_im = imag(z_3_3[1])
  echo "code = $&code"
  echo "s21_db = $&s21_db"
  echo "s11_db = $&s11_db"
  echo "zin_re = $&zin_re"
  echo "zin_im = $&zin_im"
  noise v(out_n) vsrc lin 3 865e6 867e6
  setplot previous
  let nf_all = 10 * log10(1 + inoise_spectrum^2 / (4 * boltzmann * 290 * 50))
  let nf_db = nf_all[1]
  echo "nf_db = $&nf_db"
  destroy all
  setplot const
  let code = code + 1
end
.endc
.end
"""


def header_for(resistor="nom", capacitor="nom"):
    return header("tt", 27.0, 1.8, res=resistor, cap=capacitor)


def simulate(design, resistor="nom", capacitor="nom", bias_current=150e-6):
    deck = verification_deck(header_for(resistor, capacitor), design["lg"], design["ls"], bias_current)
    log, _ = tables.run_ngspice(deck, [])
    records = []
    current = None
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise SimulationError(f"ngspice printed {name} = {value}, not a number") from error
        if name == "code":
            current = {"code": int(number)}
            records.append(current)
        elif current is not None:
            current[name] = number
    expected = ("s21_db", "s11_db", "zin_re", "zin_im", "nf_db")
    if len(records) != 16 or any(any(key not in record for key in expected) for record in records):
        raise SimulationError("ngspice output of the sized core check is incomplete")
    return max(records, key=lambda record: record["s21_db"])


# EQUATIONS ON THEIR OWN CIRCUIT
def reduced_deck(header, design, xm1_line, xm2_line, xm3_line):
    """M1 with Ce, lossless Ls and Lg, and a noiseless source: exactly what equations
    (1) and (3) hold. The gate is biased from the M3 mirror through a 1 H choke, so
    that no bias resistor shunts it at 866 MHz."""
    ce, ls, lg = design["ce"], design["ls"], design["lg"]
    return f"""* equations (1) and (3) on their reduced circuit
{header}
.param vdd=1.8
vsup vdd 0 {{vdd}}
vground vss 0 0
vcs vcas 0 {VCAS}
ibias vdd ibias {CORE_CURRENT / MIRROR_RATIO:g}
{xm3_line}

* EQUATION (1): GATE OF THE CASCODE
{xm1_line.replace('xm1 mid gate src ', 'xm1_z mid_z gate_z src_z ')}
{xm2_line.replace(' tank vcas mid ', ' vdd vcas mid_z ')}
cce_z gate_z src_z {ce:.6g}
ls_z src_z 0 {ls:.6g}
lchoke_z ibias gate_z 1
vac_z drive_z 0 dc 0 ac 1
cac_z drive_z gate_z 1

* EQUATION (3): SHORT-CIRCUIT DRAIN CURRENT
{xm1_line.replace('xm1 mid gate src ', 'xm1_n drain_n gate_n src_n ')}
vdrain_n vdrain drain_n 0
vdd_n vdrain 0 {M1_VDS}
hout out_n 0 vdrain_n 1
cce_n gate_n src_n {ce:.6g}
ls_n src_n 0 {ls:.6g}
lchoke_n ibias gate_n 1
vemf emf 0 dc 0 ac 1
rsource emf source 50 noisy=0
cblock source port 1
lg_n port gate_n {lg:.6g}

.control
op
let gm1 = @m.xm1_n.msky130_fd_pr__{design['device']}[gm]
let gds1 = @m.xm1_n.msky130_fd_pr__{design['device']}[gds]
let cgs1 = @m.xm1_n.msky130_fd_pr__{design['device']}[cgso] - @m.xm1_n.msky130_fd_pr__{design['device']}[cgs]
let gm1_z = @m.xm1_z.msky130_fd_pr__{design['device']}[gm]
let gds1_z = @m.xm1_z.msky130_fd_pr__{design['device']}[gds]
let cgs1_z = @m.xm1_z.msky130_fd_pr__{design['device']}[cgso] - @m.xm1_z.msky130_fd_pr__{design['device']}[cgs]
let cgd1_z = @m.xm1_z.msky130_fd_pr__{design['device']}[cgdo] - @m.xm1_z.msky130_fd_pr__{design['device']}[cgd]
let cgg1_z = @m.xm1_z.msky130_fd_pr__{design['device']}[cgso] + @m.xm1_z.msky130_fd_pr__{design['device']}[cgdo] + @m.xm1_z.msky130_fd_pr__{design['device']}[cgg]
let gm2_z = @m.xm2.msky130_fd_pr__{M2_DEVICE}[gm]
echo "gm1 = $&gm1"
echo "gds1 = $&gds1"
echo "cgs1 = $&cgs1"
echo "gm1_z = $&gm1_z"
echo "gds1_z = $&gds1_z"
echo "cgs1_z = $&cgs1_z"
echo "cgd1_z = $&cgd1_z"
echo "cgg1_z = $&cgg1_z"
echo "gm2_z = $&gm2_z"
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let current = -i(vac_z)
let zgate = v(gate_z) / current
let mid_ratio = v(mid_z) / v(gate_z)
let zgate_re = real(zgate)
let zgate_im = imag(zgate)
let mid_re = real(mid_ratio)
let mid_im = imag(mid_ratio)
echo "zgate_re = $&zgate_re"
echo "zgate_im = $&zgate_im"
echo "mid_re = $&mid_re"
echo "mid_im = $&mid_im"
noise v(out_n) vemf lin 1 {FREQUENCY:g} {FREQUENCY:g}
setplot noise1
let density = inoise_spectrum
echo "inoise = $&density"
.endc
.end
"""


def reduced_figures(design):
    """Equations (1) and (3) beside ngspice on the same reduced circuit and the same
    operating point."""
    text = (tables.ROOT / "circuits" / "lna_core.spice").read_text()
    lines = {}
    for name in ("xm1", "xm2", "xm3"):
        match = re.search(rf"^{name}\s.*$", text, re.MULTILINE)
        if match is None:
            raise SimulationError(f"circuits/lna_core.spice has no {name}")
        lines[name] = match.group(0).split(";")[0].strip()
    deck = reduced_deck(header_for(), design, lines["xm1"], lines["xm2"], lines["xm3"])
    log, _ = tables.run_ngspice(deck, [])
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"ngspice printed {line.strip()!r}") from error
    needed = ("gm1", "gds1", "cgs1", "gm1_z", "gds1_z", "cgs1_z", "cgd1_z", "cgg1_z", "gm2_z",
              "zgate_re", "zgate_im", "mid_re", "mid_im", "inoise")
    missing = [name for name in needed if name not in values]
    if missing:
        raise SimulationError(f"reduced circuit printed no {', '.join(missing)}")

    # EQUATION (1)
    ce, ls, lg = design["ce"], design["ls"], design["lg"]
    ct_z = values["cgs1_z"] + ce
    eq1 = zin_equation_1(values["gm1_z"], ct_z, ls, values["gm2_z"], values["gds1_z"])
    eq1_long = zin_equation_1(values["gm1_z"], ct_z, ls, values["gm2_z"], 0.0)
    gate = complex(values["zgate_re"], values["zgate_im"])
    mid = complex(values["mid_re"], values["mid_im"])
    cgb = values["cgg1_z"] - values["cgs1_z"] - values["cgd1_z"]
    shunt = 1j * OMEGA * (cgb + values["cgd1_z"] * (1 - mid))
    branch = 1 / (1 / gate - shunt)

    # EQUATION (3)
    ct = values["cgs1"] + ce
    factor, terms = noise_factor_equation_3(OMEGA, values["cgs1"], ct, values["gm1"],
                                            1 / values["gds1"], ls, lg, SOURCE_RESISTANCE)
    factor_long, _ = noise_factor_equation_3(OMEGA, values["cgs1"], ct, values["gm1"], 1e9,
                                             ls, lg, SOURCE_RESISTANCE)
    kelvin = 27.0 + 273.15
    simulated = 1 + values["inoise"] ** 2 / (4 * 1.380649e-23 * kelvin * SOURCE_RESISTANCE)
    return {"eq1": eq1, "eq1_long": eq1_long, "branch": branch, "gate": gate,
            "nf_eq3": 10 * math.log10(factor), "nf_eq3_long": 10 * math.log10(factor_long),
            "nf_ngspice": 10 * math.log10(simulated), "terms": terms}


def report(design, tank):
    ct = design["cgs1"] + design["ce"]
    print("ENHANCED PCSNIM SIZING, tt, 27 C")
    print(f"M1 {design['device']} W={design['width']:g} um L={design['length']:g} um "
          f"nf={design['fingers']} gm/ID={design['gm_id']:.1f} /V Vgs={design['vgs']:.3f} V")
    print(f"M3 W={design['width'] / MIRROR_RATIO:g} um (W1/{MIRROR_RATIO}), core current "
          f"{design['current'] * 1e3:.2f} mA from 150 uA")
    print(f"gm1 = {design['gm1'] * 1e3:.2f} mS  gds1 = {design['gds1'] * 1e3:.3f} mS  "
          f"gm2 = {design['gm2'] * 1e3:.2f} mS")
    print(f"Cgs1 = {design['cgs1'] * 1e15:.0f} fF  Ce = {design['ce'] * 1e15:.1f} fF "
          f"({design['ce'] / ct * 100:.0f}% of Ct, drawn as {drawn_ce(design) * 1e15:.1f} fF on a MIM side of "
          f"{mim_side(drawn_ce(design))} um beside the layout's gate to source wiring)  "
          f"Ct = {ct * 1e15:.0f} fF")
    print(f"Ls = {design['ls'] * 1e9:.2f} nH  Lg = {design['lg'] * 1e9:.1f} nH")
    print(f"Rd = {tank['rd']:.0f} ohm ({RD_SEGMENTS} x w={RD_WIDTH} l={tank['rd_segment_length']})  "
          f"C1 = {tank['tap_series'] * 1e15:.0f} fF (side {tank['tap_series_side']})  "
          f"tank G: total {tank['g_total'] * 1e3:.2f} mS, Ld {tank['g_ld'] * 1e3:.2f}, "
          f"Rd {tank['g_rd'] * 1e3:.2f}, load {tank['g_load'] * 1e3:.2f}")
    for name, value in core_lines(design, tank).items():
        print(f"netlist {name}: {value}")
    return ct


def main():
    try:
        design, tank = optimise()
        report(design, tank)
        rows = core_lines(design, tank)
        mismatches = check_netlist(rows, design)

        stage_z = network(design, design, design["ce"], design["ls"], design["lg"])
        reduced = reduced_figures(design)
        simulated = simulate(design)

        print()
        print("EQUATIONS AGAINST NGSPICE ON THEIR REDUCED CIRCUIT (tt, 27 C, same operating point)")
        print(f"zin_eq1_ohm = {reduced['eq1']:.1f}")
        print(f"zin_eq1_long_channel_ohm = {reduced['eq1_long']:.1f}")
        branch = reduced["branch"]
        print(f"zin_branch_ngspice_ohm = {branch.real:.1f}")
        print(f"# gate impedance {reduced['gate'].real:.1f} {reduced['gate'].imag:+.1f}j ohm, "
              f"less the Cgd and Cgb admittance: {branch.real:.1f} {branch.imag:+.1f}j ohm")
        terms = reduced["terms"]
        print(f"nf_eq3_db = {reduced['nf_eq3']:.3f}")
        print(f"nf_eq3_long_channel_db = {reduced['nf_eq3_long']:.3f}")
        print(f"# eq3 terms: gate {terms['gate']:.4f}, drain {terms['drain']:.4f}, "
              f"correlation {terms['correlation']:+.4f}")
        print(f"nf_eq3_drain_term_only_db = {10 * math.log10(1 + terms['drain']):.3f}")
        print(f"nf_ngspice_db = {reduced['nf_ngspice']:.3f}")
        print("# The kit's BSIM4 noise (tnoimod 1) has no induced gate current noise, so ngspice")
        print("# is to be read against the drain term alone; the gate and correlation terms use")
        print("# the long-channel gamma 2/3, delta 4/3 and c 0.395j.")

        print()
        print("NETWORK MODEL AGAINST NGSPICE ON THE WHOLE CORE (best code)")
        print(f"best code = {simulated['code']}")
        coupled = stage_z["coupled"]
        print(f"zin_rf_in_model = {coupled.real:.1f} {coupled.imag:+.1f}j")
        print(f"zin_rf_in_ngspice = {simulated['zin_re']:.1f} {simulated['zin_im']:+.1f}j")
        print(f"nf_model_with_inductor_loss_db = {design['nf_db']:.2f}")
        print(f"nf_ngspice_db = {simulated['nf_db']:.2f}")
        print(f"s21_model_db = {design['gain_db']:.2f}")
        print(f"s21_ngspice_db = {simulated['s21_db']:.2f}")
        print(f"s11_ngspice_db = {simulated['s11_db']:.2f}")
        print(f"# The schematic's Ce is {GATE_SOURCE_WIRING * 1e15:.0f} fF short of the model's, which the drawn")
        print("# core's gate to src wiring makes up, so ngspice's gain is a little above the model's here.")

        print()
        print("CALIBRATED GAIN AGAINST RES AND CAP CORNERS (bias current follows 1/Rb)")
        print(f"{'corner':<12}{'best code':>10}{'S21 dB':>9}{'change':>9}")
        print(f"{'typical':<12}{simulated['code']:>10}{simulated['s21_db']:>9.2f}{0:>9.2f}")
        for resistor, capacitor in (("high", "nom"), ("low", "nom"), ("nom", "high"), ("nom", "low")):
            sheet = RESISTOR_CORNERS.get(resistor, RES_SHEET)
            corner = simulate(design, resistor, capacitor, 150e-6 * RES_SHEET / sheet)
            label = f"res {resistor}" if resistor != "nom" else f"cap {capacitor}"
            change = corner["s21_db"] - simulated["s21_db"]
            print(f"{label:<12}{corner['code']:>10}{corner['s21_db']:>9.2f}{change:>9.2f}")
    except SimulationError as error:
        print(f"size: {error}", file=sys.stderr)
        return 1

    if mismatches:
        print()
        print("circuits/lna_core.spice differs from this sizing:", file=sys.stderr)
        for line in mismatches:
            print(f"  {line}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
