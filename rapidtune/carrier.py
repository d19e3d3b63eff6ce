import argparse
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import calibration, rf
from .corners import cells_netlist, header
from .blocks import run_name
from .crossings import rst_table
from .spice import ROOT, SimulationError

CORNER_POINTS = {"tt": (27.0, 1.8), "ss": (-40.0, 1.7), "ff": (85.0, 1.9)}
LEVELS_DBM = (-35.0, -30.0, -25.0, -20.0, -15.0)
STARTS = (0, 15)
SEEDS = (1, 2, 3, 4, 5)
SEED_CORNERS = ("ss", "ff")
SEED_LEVELS_DBM = (-35.0, -15.0)

# LIMITS
LOSS_LIMIT_DB = 0.5
SEARCH_LIMIT_US = 4.0
S21_LIMIT_DB = 10.0
POWER_LIMIT_MW = 6.0        # at tt
PAIR_LIMIT_V = 1.98         # gate-source, gate-drain, drain-source and gate-bulk of a 1.8 V device
JUNCTION_LIMIT_V = 5.0      # reverse bias of a junction, the kit's diode rating
FORWARD_LIMIT_V = {"n": 0.3, "p": 0.1}    # forward bias of a junction, from the body bias range
PAIRS = calibration.OXIDE_PAIRS + calibration.JUNCTION_PAIRS
FORWARD_PAIRS = ("db_forward", "sb_forward")

MARKER = ".. The text below is written by rapidtune.carrier."


class Run:
    def __init__(self, corner, carrier_dbm, start, seed=None):
        if corner not in CORNER_POINTS:
            raise ValueError(f"unknown corner {corner!r}; known: {', '.join(CORNER_POINTS)}")
        if start not in range(16):
            raise ValueError(f"start code {start} is outside 0 to 15")
        self.corner, self.carrier_dbm, self.start, self.seed = corner, float(carrier_dbm), start, seed
        self.temp, self.vdd = CORNER_POINTS[corner]

    @property
    def group(self):
        return (self.corner, self.seed)

    @property
    def label(self):
        seed = "" if self.seed is None else f"_seed{self.seed}"
        return f"{self.corner}{seed}_{self.carrier_dbm:g}dBm_start{self.start}"


def full_sweep():
    runs = [Run(corner, level, start) for corner in CORNER_POINTS for level in LEVELS_DBM for start in STARTS]
    runs += [Run(corner, level, start, seed) for corner in SEED_CORNERS for level in SEED_LEVELS_DBM
             for seed in SEEDS for start in STARTS]
    return runs


def parse_runs(text):
    """'tt:-25:0,ss:-20:15:3' as runs (corner, carrier dBm, start code, optional seed)."""
    runs = []
    for item in text.split(","):
        fields = item.strip().split(":")
        if len(fields) not in (3, 4):
            raise ValueError(f"run {item!r} is not corner:dBm:start or corner:dBm:start:seed")
        try:
            level, start = float(fields[1]), int(fields[2])
            seed = int(fields[3]) if len(fields) == 4 else None
        except ValueError as exc:
            raise ValueError(f"run {item!r}: {exc}") from exc
        runs.append(Run(fields[0], level, start, seed))
    if not runs:
        raise ValueError("no runs given")
    return runs


# SIMULATION
def prepare_group(group, base):
    corner, seed = group
    temp, vdd = CORNER_POINTS[corner]
    folder = base / (corner if seed is None else f"{corner}_seed{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header(corner, temp, vdd, mismatch_seed=seed))
    netlist_path = folder / "cells.spice"
    netlist_path.write_text(cells_netlist())
    rows = calibration.run_small_signal(folder / "small_signal", header_path, netlist_path)
    return {"folder": folder, "header": header_path, "netlist": netlist_path,
            "gains": [row["s21_db"] for row in rows]}


def run_one(run, group):
    folder = group["folder"] / f"{run.carrier_dbm:g}dBm_start{run.start}"
    time, wave = calibration.run_transient(run.start, folder, group["header"], group["netlist"],
                                           run.carrier_dbm, tail=calibration.STRESS_TAIL)
    figures = calibration.transient_figures(time, wave, run.vdd)
    stress = calibration.read_stress(folder / "calibration_stress.txt", figures["finish"],
                                     group["netlist"])
    gains = group["gains"]
    return {"code": figures["code"], "best_code": int(np.argmax(gains)),
            "s21_db": gains[figures["code"]], "loss_db": max(gains) - gains[figures["code"]],
            "search_us": figures["search_us"], "power_mw": figures["power_mw"],
            "tuned": figures["tuned"], "stress": stress}


# CHECKS
def worst_pair(stress, pairs=calibration.OXIDE_PAIRS):
    """The largest of the given pairs, with its name."""
    pair = max(pairs, key=lambda name: stress[name])
    return stress[pair], pair


def misses(run, result):
    found = []
    if result["loss_db"] > LOSS_LIMIT_DB:
        found.append(f"loss {result['loss_db']:.2f} dB")
    if result["search_us"] > SEARCH_LIMIT_US:
        found.append(f"search {result['search_us']:.2f} us")
    if result["s21_db"] < S21_LIMIT_DB:
        found.append(f"S21 {result['s21_db']:.2f} dB")
    if run.corner == "tt" and result["power_mw"] > POWER_LIMIT_MW:
        found.append(f"power {result['power_mw']:.2f} mW")
    if result["tuned"] != 1:
        found.append("tuned low")
    for device, stress in result["stress"].items():
        value, pair = worst_pair(stress)
        if value > PAIR_LIMIT_V:
            found.append(f"{device} {pair} {value:.2f} V")
        value, pair = worst_pair(stress, calibration.JUNCTION_PAIRS)
        if value > JUNCTION_LIMIT_V:
            found.append(f"{device} {pair} {value:.2f} V reverse")
        value, pair = worst_pair(stress, FORWARD_PAIRS)
        if value > FORWARD_LIMIT_V[calibration.STRESS_DEVICES[device][4]]:
            found.append(f"{device} {pair[:2]} {value:.2f} V forward")
    return found


def row_text(run, result):
    text = (f"code {result['code']:2d} (best {result['best_code']:2d})  S21 {result['s21_db']:6.2f} dB  "
            f"loss {result['loss_db']:5.2f} dB  search {result['search_us']:5.2f} us  "
            f"power {result['power_mw']:5.2f} mW  tuned {result['tuned']}")
    for device, stress in result["stress"].items():
        text += f"\n    {device:<13}" + "  ".join(f"{pair} {stress[pair]:.2f} V" for pair in PAIRS)
        text += f"  forward db {stress['db_forward']:.2f} V  sb {stress['sb_forward']:.2f} V"
    return text


# DOCUMENT
def write_doc(path, runs, results, failures, run):
    command, date, commit = run
    path = Path(path)
    kept = path.read_text().split(MARKER)[0].rstrip() + "\n\n" if path.is_file() and MARKER in path.read_text() else ""
    lines = [MARKER, "", "Results", "-------", "",
             f"The run was ``{command}`` on commit {commit}, {date}.",
             f"Calibrations run: {len(runs)}, with lna_core as extracted from its layout and the",
             "other blocks as schematics. tt is 27 C and 1.8 V, ss is -40 C and 1.7 V with res",
             "and cap high, and ff is 85 C and 1.9 V with res and cap low. S21 and the loss are",
             "read at the calibrated code from the small-signal sweep of the same corner and seed.",
             "The run folders are under build/carrier/.", ""]
    body = []
    for item in runs:
        result = results.get(item.label)
        cells = [item.corner, "" if item.seed is None else str(item.seed), f"{item.carrier_dbm:g}", str(item.start)]
        if result is None:
            cells += ["failed"] * 7
        else:
            cells += [f"{result['code']} ({result['best_code']})", f"{result['s21_db']:.2f}",
                      f"{result['loss_db']:.2f}", f"{result['search_us']:.2f}", f"{result['power_mw']:.2f}",
                      str(result["tuned"]), "; ".join(misses(item, result)) or "none"]
        body.append(cells)
    lines += rst_table(["corner", "seed", "carrier (dBm)", "start", "code (best)", "S21 (dB)",
                        "loss (dB)", "search (us)", "power (mW)", "tuned", "misses"], body)
    lines += ["", "Device voltage in steady state after done",
              "-----------------------------------------", "",
              "Each row gives the worst voltage of each terminal pair of one device, in volts, from",
              f"{calibration.STRESS_SETTLE * 1e6:g} us after done to "
              f"{calibration.STRESS_TAIL * 1e6:g} us after it. Gate-source, gate-drain,",
              f"drain-source and gate-bulk are magnitudes, held to {PAIR_LIMIT_V:g} V. Drain-bulk and",
              "source-bulk are the junctions' largest reverse bias, held to "
              f"{JUNCTION_LIMIT_V:g} V, and their largest",
              f"forward bias, held to {FORWARD_LIMIT_V['n']:g} V on an NMOS and {FORWARD_LIMIT_V['p']:g} V on "
              "a PMOS. A negative",
              "forward bias means that the junction was never forward biased.", ""]
    body = []
    for item in runs:
        result = results.get(item.label)
        for device in calibration.STRESS_DEVICES:
            if result is None:
                body.append([item.label, device] + ["failed"] * (len(PAIRS) + 2))
                continue
            stress = result["stress"][device]
            body.append([item.label, device] + [f"{stress[pair]:.2f}" for pair in PAIRS]
                        + [f"{stress['db_forward']:.2f}", f"{stress['sb_forward']:.2f}"])
    lines += rst_table(["run", "device", "gate-source", "gate-drain", "drain-source", "gate-bulk",
                        "drain-bulk", "source-bulk", "drain-bulk forward", "source-bulk forward"], body)
    lines.append("")
    found = [f"- {item.label}: {', '.join(misses(item, results[item.label]))}"
             for item in runs if item.label in results and misses(item, results[item.label])]
    found += [f"- {label}: simulation failed ({error})" for label, error in failures]
    lines += ["Misses", "------", ""] + (found or ["Every run is inside its limits."]) + [""]
    path.write_text(kept + "\n".join(lines))


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibration over carrier levels, corners and mismatch seeds.")
    parser.add_argument("--runs", help="subset as corner:dBm:start[:seed],... (default: the full sweep)")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, one thread each")
    parser.add_argument("--dir", default=str(ROOT / "build/carrier"), help="run folders")
    parser.add_argument("--doc", default=str(ROOT / "doc/carrier.rst"), help="document to write")
    parser.add_argument("--command", default="make carrier", help="command named in the document")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        runs = parse_runs(args.runs) if args.runs else full_sweep()
    except ValueError as exc:
        parser.error(str(exc))
    if not calibration.FSM_IMAGE.is_file():
        print(f"carrier: missing {calibration.FSM_IMAGE}; run make rtl first", file=sys.stderr)
        return 1
    base = Path(args.dir)
    failures = []
    results = {}
    groups = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        pending = {pool.submit(prepare_group, group, base): group for group in dict.fromkeys(run.group for run in runs)}
        for future in as_completed(pending):
            group = pending[future]
            try:
                groups[group] = future.result()
            except (SimulationError, rf.MeasurementError, ValueError) as exc:
                print(f"carrier: small-signal sweep at {group} failed: {exc}", file=sys.stderr)
        pending = {pool.submit(run_one, run, groups[run.group]): run for run in runs if run.group in groups}
        for run in runs:
            if run.group not in groups:
                failures.append((run.label, "its small-signal sweep failed"))
        for future in as_completed(pending):
            run = pending[future]
            try:
                results[run.label] = future.result()
            except (SimulationError, rf.MeasurementError, ValueError) as exc:
                failures.append((run.label, str(exc)))
                print(f"{run.label:<28}FAILED: {exc}", flush=True)
                continue
            print(f"{run.label:<28}{row_text(run, results[run.label])}", flush=True)
    write_doc(args.doc, runs, results, failures, run_name(args.command))
    missed = [run.label for run in runs if run.label in results and misses(run, results[run.label])]
    print(f"carrier: {len(results)} of {len(runs)} runs ran, {len(missed)} with misses; written to {args.doc}")
    if failures:
        print(f"carrier: {len(failures)} runs failed", file=sys.stderr)
        return 1
    return 2 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
