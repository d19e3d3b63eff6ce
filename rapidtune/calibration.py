import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import model, rf, sparam, tables
from .corners import compose, point_files
from .spice import ROOT, SimulationError, read_wrdata, run_ngspice

START_CODES = (0, 15)
TAIL_LINE = "let tend = tdone + 0.3e-6"     # the deck's run length after done
STOP_LINE = "tran 100p 6.5u 0 25p"
TRAN_VECTORS = ["vdd", "rst_n", "done", "tuned", "i_vsup", "hold_a", "hold_b",
                "code3", "code2", "code1", "code0", "detector"]
FSM_IMAGE = ROOT / "build/rtl/tune_fsm.vvp"


def read_transient(path):
    data = read_wrdata(path, len(TRAN_VECTORS))
    time = data[:, 0]
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(TRAN_VECTORS)}


def code_at(wave, index, vdd):
    bits = []
    for name in ("code3", "code2", "code1", "code0"):
        level = wave[name][index] / vdd
        if 0.2 < level < 0.8:
            raise SimulationError(f"{name} sits at {level * vdd:.3f} V, neither 0 nor 1")
        bits.append(int(level >= 0.8))
    return bits[0] * 8 + bits[1] * 4 + bits[2] * 2 + bits[3]


def code_steps(time, wave, vdd, after):
    """Code held at each settled stretch after reset release, as (time, code) pairs."""
    steps = []
    start = np.searchsorted(time, after)
    for index in range(start, len(time)):
        levels = [wave[name][index] / vdd for name in ("code3", "code2", "code1", "code0")]
        if any(0.2 < level < 0.8 for level in levels):
            continue
        code = code_at(wave, index, vdd)
        if not steps or steps[-1][1] != code:
            steps.append((time[index], code))
    return steps


def transient_figures(time, wave, vdd):
    release = rf.crossing(time, wave["rst_n"], vdd / 2)
    try:
        finish = rf.crossing(time, wave["done"], vdd / 2, after=release)
    except rf.MeasurementError as exc:
        raise SimulationError("the search did not reach done") from exc
    window = (time >= finish + 0.1e-6)
    if time[-1] - (finish + 0.1e-6) < 0.1e-6:
        raise SimulationError("the run stops too soon after done to read the supply current")
    power = -np.trapezoid(wave["i_vsup"][window] * wave["vdd"][window], time[window])
    power /= time[window][-1] - time[window][0]
    tuned = wave["tuned"][-1] / vdd
    if 0.2 < tuned < 0.8:
        raise SimulationError(f"tuned sits at {tuned * vdd:.3f} V at the end of the run")
    return {
        "search_us": (finish - release) * 1e6,
        "code": code_at(wave, len(time) - 1, vdd),
        "power_mw": power * 1e3,
        "tuned": int(tuned >= 0.8),
        "steps": code_steps(time, wave, vdd, release),
        "release": release,
        "finish": finish,
    }


# Magic's flat netlist names the bank's net xbank/n0 as xbank_n0.
BANK_PROBE, FLAT_BANK_PROBE = "xcore.xbank.", "xcore.xbank_"


def bank_is_hierarchical(netlist_path):
    """False where lna_core comes flat from extraction, in which the bank's nets are
    named xbank_n0 rather than xbank.n0."""
    texts = [Path(netlist_path).read_text()]
    for line in texts[0].splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0].lower() == ".include" and Path(parts[1]).is_file():
            texts.append(Path(parts[1]).read_text())
    if not any(re.search(r"^\.subckt\s+lna_core\b", text, re.MULTILINE | re.IGNORECASE) for text in texts):
        raise SimulationError(f"{netlist_path} defines no lna_core")
    return any(re.search(r"^\.subckt\s+cap_bank\b", text, re.MULTILINE | re.IGNORECASE)
               or re.search(r"^\.include\s+\S*cap_bank\.spice", text, re.MULTILINE | re.IGNORECASE)
               for text in texts)


def run_transient(start_code, folder, header_path, netlist_path, carrier_dbm=-25.0, tail=None):
    if not FSM_IMAGE.is_file():
        raise SimulationError(f"missing {FSM_IMAGE}; run make rtl first")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"calibration_start{start_code}.sp"
    replace = {'"build/rtl/tune_fsm.vvp"': f'"{FSM_IMAGE}"'}
    if tail is not None:
        replace[TAIL_LINE] = f"let tend = tdone + {tail:.4g}"
        replace[STOP_LINE] = f"tran 100p {6.2e-6 + tail:.4g} 0 25p"
    if not bank_is_hierarchical(netlist_path):
        replace[BANK_PROBE] = FLAT_BANK_PROBE
    deck.write_text(compose(ROOT / "benches/calibration.sp", header_path, netlist_path,
                            params={"start_code": start_code, "carrier_dbm": carrier_dbm},
                            replace=replace))
    run_ngspice(deck, folder)
    out = folder / "calibration_tran.txt"
    target = folder / f"calibration_start{start_code}.txt"
    out.replace(target)
    return read_transient(target)


def timed_transient(start_code, folder, header_path, netlist_path, carrier_dbm, vdd):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    time, wave = run_transient(start_code, folder, header_path, netlist_path, carrier_dbm)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"# start {start_code}, {carrier_dbm:g} dBm: the transient took {cpu:.0f} CPU s")
    return time, wave, transient_figures(time, wave, vdd)


def weak_label(carrier_dbm):
    """Figure-name part for a carrier level, 35 for -35 dBm."""
    if carrier_dbm >= 0 or carrier_dbm != int(carrier_dbm):
        raise ValueError(f"the weak carrier must be a whole number of dBm under 0, not {carrier_dbm:g}")
    return str(-int(carrier_dbm))


def run_small_signal(folder, header_path, netlist_path):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sparam.sp"
    deck.write_text(compose(ROOT / "benches/sparam.sp", header_path, netlist_path))
    run_ngspice(deck, folder)
    return [sparam.code_figures(folder, code) for code in sparam.CODES]


# STRESS READ-OUT
# Terminals (drain, gate, source, bulk) and polarity of each 1.8 V device on the tank or
# coupled to it; "0" is the bench's ground and "vdd" its supply.
STRESS_DEVICES = {
    "m1": ("xdut.xcore.mid", "xdut.xcore.gate", "xdut.src", "0", "n"),
    "m2": ("xdut.tank", "xdut.vcas", "xdut.xcore.mid", "0", "n"),
    "bank_s0": ("xdut.xcore.xbank.n0", "xdut.xcore.xbank.g0", "0", "0", "n"),
    "bank_s1": ("xdut.xcore.xbank.n1", "xdut.xcore.xbank.g1", "0", "0", "n"),
    "bank_s2": ("xdut.xcore.xbank.n2", "xdut.xcore.xbank.g2", "0", "0", "n"),
    "bank_s3": ("xdut.xcore.xbank.n3", "xdut.xcore.xbank.g3", "0", "0", "n"),
    "det_follower": ("xdut.xdet.follower_drain", "xdut.xdet.gate", "xdut.xdet.det", "0", "n"),
    "det_supply": ("xdut.xdet.follower_drain", "xdut.det_reset", "vdd", "vdd", "p"),
    "det_reset": ("xdut.xdet.det", "xdut.det_reset", "xdut.xdet.floor", "0", "n"),
}
STRESS_SETTLE = 1.0e-6      # after done, before the window opens
STRESS_TAIL = 1.3e-6        # run length after done for a stress read-out
OXIDE_PAIRS = ("gs", "gd", "ds", "gb")
JUNCTION_PAIRS = ("db", "sb")


def read_named_columns(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {node: column}."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name}: ngspice wrote no data file")
    try:
        columns = tables.parse_wrdata(path.read_text())
    except SimulationError as exc:
        raise SimulationError(f"{path.name}: rows do not match the named columns ({exc})") from exc
    return {name.removeprefix("v(").removesuffix(")"): column for name, column in columns.items()}


def terminal_stress(columns, after, devices=None):
    """Worst terminal voltages of each device from `after` to the end of the run.

    Returns {device: pairs} in volts: the largest magnitude of gs, gd, ds and gb, and
    for the junctions db and sb their largest reverse bias, with db_forward and
    sb_forward their largest forward bias (negative when never forward).
    """
    devices = STRESS_DEVICES if devices is None else devices
    time = columns.get("time")
    if time is None:
        raise SimulationError("the stress read-out has no time column")
    window = time >= after
    if np.count_nonzero(window) < 10:
        raise SimulationError("the stress window after done holds too few points")

    def node(name):
        if name == "0":
            return np.zeros(np.count_nonzero(window))
        if name not in columns:
            raise SimulationError(f"the stress read-out has no node {name}")
        return columns[name][window]

    result = {}
    for device, (drain, gate, source, bulk, polarity) in devices.items():
        if polarity not in ("n", "p"):
            raise ValueError(f"{device}: polarity must be n or p, not {polarity!r}")
        d, g, s, b = node(drain), node(gate), node(source), node(bulk)
        pairs = {name: float(np.max(np.abs(pair)))
                 for name, pair in (("gs", g - s), ("gd", g - d), ("ds", d - s), ("gb", g - b))}
        sign = 1.0 if polarity == "n" else -1.0
        for name, junction in (("db", d - b), ("sb", s - b)):
            pairs[name] = float(np.max(sign * junction))
            pairs[name + "_forward"] = float(np.max(-sign * junction))
        result[device] = pairs
    return result


def stress_devices(netlist_path):
    """STRESS_DEVICES with the bank's nodes named as the given netlist names them."""
    if bank_is_hierarchical(netlist_path):
        return STRESS_DEVICES
    return {device: tuple(name.replace(BANK_PROBE, FLAT_BANK_PROBE) for name in nodes)
            for device, nodes in STRESS_DEVICES.items()}


def read_stress(path, finish, netlist_path):
    """Terminal stress in steady state after done, from the deck's calibration_stress.txt."""
    return terminal_stress(read_named_columns(path), finish + STRESS_SETTLE,
                           stress_devices(netlist_path))


def plot(path, time, wave, figures, start_code, point):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    micro = time * 1e6
    top.plot(micro, wave["detector"], label="detector", lw=0.5, color="0.6")
    top.plot(micro, wave["hold_a"], label="hold_a", lw=0.8)
    top.plot(micro, wave["hold_b"], label="hold_b", lw=0.8)
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    step_times = [t * 1e6 for t, _ in figures["steps"]] + [micro[-1]]
    step_codes = [code for _, code in figures["steps"]]
    bottom.step(step_times[:-1] + [step_times[-1]], step_codes + [step_codes[-1]], where="post")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-0.5, 15.5)
    top.set_title(f"{point}, start code {start_code}: search {figures['search_us']:.2f} us, "
                  f"final code {figures['code']}", fontsize=9)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)


def side_by_side(point, gains, fit, results, model_rows):
    lines = [f"# {point}: model (m) beside transistors (t)",
             "# start  code t  code m  S21 t dB  S21 m dB  loss t dB  loss m dB  search t us  search m us"]
    best = max(gains)
    for row in model_rows:
        figures, s21 = results[row["start"]]
        lines.append(f"# {row['start']:5d}  {figures['code']:6d}  {row['code']:6d}  {s21:8.2f}  "
                     f"{row['s21_db']:8.2f}  {best - s21:9.3f}  {row['loss_db']:9.3f}  "
                     f"{figures['search_us']:11.2f}  {row['search_us']:11.2f}")
    lines.append("# code  S21 t dB at 866 MHz (sparam)  S21 m dB (fit)")
    for code, (simulated, fitted) in enumerate(zip(gains, fit["model_s21_db"])):
        lines.append(f"# {code:4d}  {simulated:28.2f}  {fitted:14.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole-circuit calibration from start-up, then S21 at every code.")
    parser.add_argument("--start", type=int, action="append",
                        help="start code (repeatable; default 0 and 15)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--carrier-dbm", type=float, default=-25.0,
                        help="carrier power available at rf_in (default -25 dBm)")
    parser.add_argument("--weak-dbm", type=float, default=-35.0,
                        help="weak carrier run from the same starts after the main one (default -35 dBm)")
    parser.add_argument("--no-weak", action="store_true", help="skip the weak carrier runs")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else build/cal)")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate lna_core's schematic instead of its extracted layout")
    parser.add_argument("--plot", action="store_true", help="write a PNG of each search")
    parser.add_argument("--steps", action="store_true", help="print the code at every step")
    parser.add_argument("--side-by-side", action="store_true",
                        help="print the model beside the transistors, start by start and code by code")
    args = parser.parse_args(argv)
    starts = args.start or list(START_CODES)
    if not args.no_weak:
        try:
            weak_label(args.weak_dbm)
        except ValueError as exc:
            parser.error(str(exc))
    if any(not 0 <= start <= 15 for start in starts):
        parser.error("start codes run from 0 to 15")
    try:
        folder, header_path, netlist_path, corner, temp, vdd = point_files(
            args.dir or ROOT / "build/cal", args.corner, args.temp, args.vdd,
            extracted=not args.schematic)
        point = f"{corner}, {temp:g} C, {vdd:g} V, {args.carrier_dbm:g} dBm"
        if not os.environ.get("SIGNOFF_HEADER"):
            point += ", schematic core" if args.schematic else ", extracted core"
        rows = run_small_signal(folder / "small_signal", header_path, netlist_path)
        gains = [row["s21_db"] for row in rows]
        best = float(max(gains))
        results = {}
        for start in starts:
            time, wave, figures = timed_transient(start, folder / f"start{start}", header_path,
                                                  netlist_path, args.carrier_dbm, vdd)
            if args.steps:
                for when, code in figures["steps"]:
                    print(f"# start {start}: {when * 1e6:7.3f} us  code {code}")
            s21 = gains[figures["code"]]
            results[start] = (figures, s21)
            print(f"# {point}, start {start}: final code {figures['code']}, "
                  f"best code {int(np.argmax(gains))}")
            print(f"s21_db = {s21:.4f}")
            print(f"loss_db = {best - s21:.4f}")
            print(f"search_us = {figures['search_us']:.4f}")
            print(f"power_mw = {figures['power_mw']:.4f}")
            print(f"tuned = {figures['tuned']}", flush=True)
            if args.plot:
                name = f"calibration_{corner}_{temp:g}C_{vdd:g}V_start{start}.png"
                plot(ROOT / "build/cal" / name, time, wave, figures, start, point)
                print(f"# plot: build/cal/{name}")

        # WEAK CARRIER
        # A mismatch sample runs the main carrier alone, to hold CI's time.
        if args.no_weak or os.environ.get("SIGNOFF_SEED"):
            print("# weak carrier: not run" + (" in a mismatch sample" if not args.no_weak else ""))
        else:
            weak_point = f"{corner}, {temp:g} C, {vdd:g} V, {args.weak_dbm:g} dBm"
            label = weak_label(args.weak_dbm)
            for start in starts:
                time, wave, figures = timed_transient(start, folder / f"weak_start{start}", header_path,
                                                      netlist_path, args.weak_dbm, vdd)
                s21 = gains[figures["code"]]
                print(f"# {weak_point}, start {start}: final code {figures['code']}, best code "
                      f"{int(np.argmax(gains))}, search {figures['search_us']:.2f} us, tuned {figures['tuned']}")
                print(f"s21_{label}_db = {s21:.4f}")
                print(f"loss_{label}_db = {best - s21:.4f}", flush=True)

        # MODEL AGAINST TRANSISTORS
        # In a mismatch sample the block decks draw other devices than the whole
        # circuit does, so the two would be different dies: the model runs only at
        # the corner itself.
        if os.environ.get("SIGNOFF_SEED"):
            print("# model: not run in a mismatch sample, whose block decks would draw other "
                  "devices than the whole circuit")
            return 0
        params, fit, model_rows = model.model_point(folder / "model", header_path, netlist_path,
                                                    args.carrier_dbm, starts=starts)
        print(f"# model: {model.fit_summary(params, fit)}")
        for row in model_rows:
            figures, s21 = results[row["start"]]
            print(f"# start {row['start']}: model code {row['code']}, {row['s21_db']:.2f} dB; "
                  f"transistors code {figures['code']}, {s21:.2f} dB")
            print(f"model_error_db = {abs(row['s21_db'] - s21):.4f}")
        if args.side_by_side:
            print(side_by_side(point, gains, fit, results, model_rows))
    except (SimulationError, rf.MeasurementError, KeyError, ValueError) as exc:
        print(f"calibration: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
