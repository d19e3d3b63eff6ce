import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from .corners import CELLS, CORNERS, compose, header, schematic_netlist
from .spice import ROOT, SimulationError, parse_figures, run_ngspice

CELL_INCLUDE = re.compile(r"^\.include\s+circuits/(\w+)\.spice\s*$", re.IGNORECASE)

# Benches that write the calibration's sequence for sequence_figures
SEQUENCE_BENCHES = {"strongarm_tb"}
SEQUENCE_FILE = re.compile(r"^seq_(?P<level>[0-9.]+)_(?P<delta>-?\d+)_(?P<edge>\d+)\.txt$")
EARLY_EDGE, SETTLED_EDGE = 200, 400


def strip_cell_includes(deck_text):
    """The deck's own copies of the listed cells, which the composed netlist replaces."""
    lines = []
    for line in deck_text.splitlines():
        match = CELL_INCLUDE.match(line.strip())
        if match and match.group(1) in CELLS:
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_columns(path):
    """A wrdata file with one time column and named vectors, as a dict of arrays."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path}: no data")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as exc:
        raise SimulationError(f"{path}: {exc}") from exc
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names against {data.shape[-1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def at_edge(columns, clock="v(compare)"):
    """Every other column at the first rising crossing of half the clock's peak, by
    linear interpolation."""
    time, level = columns["time"], columns[clock]
    threshold = level.max() / 2
    above = np.nonzero((level[1:] >= threshold) & (level[:-1] < threshold))[0]
    if level.max() <= 0 or not len(above):
        raise SimulationError(f"{clock} never rises")
    index = above[0]
    share = (threshold - level[index]) / (level[index + 1] - level[index])
    return {name: values[index] + share * (values[index + 1] - values[index])
            for name, values in columns.items()}


def sequence_figures(folder):
    """The preamplifier's residual at the early compare edge from its difference at the
    settled edge (mV at its outputs), and that residual referred to the holds (mV of
    hold_a - hold_b) through the gain between the +delta and -delta cases of a level."""
    runs = {}
    for path in sorted(Path(folder).glob("seq_*.txt")):
        match = SEQUENCE_FILE.match(path.name)
        if not match:
            raise SimulationError(f"{path.name}: not a sequence file")
        key = (float(match["level"]), int(match["delta"]))
        runs.setdefault(key, {})[int(match["edge"])] = at_edge(read_columns(path))
    if not runs:
        raise SimulationError(f"{folder}: no sequence files")
    figures = {"cmp_seq_residual_mv": [], "cmp_seq_error_mv": []}
    for (level, delta), edges in sorted(runs.items()):
        if set(edges) != {EARLY_EDGE, SETTLED_EDGE} or (level, -delta) not in runs:
            raise SimulationError(f"sequence case {level} V, {delta} mV is incomplete")
        pair = runs[(level, -delta)]
        if SETTLED_EDGE not in pair:
            raise SimulationError(f"sequence case {level} V, {-delta} mV is incomplete")
        settled, other = edges[SETTLED_EDGE], pair[SETTLED_EDGE]
        gain = (settled["pre_diff"] - other["pre_diff"]) / (settled["hold_diff"] - other["hold_diff"])
        residual = edges[EARLY_EDGE]["pre_diff"] - settled["pre_diff"]
        figures["cmp_seq_residual_mv"].append(1e3 * residual)
        figures["cmp_seq_error_mv"].append(1e3 * residual / gain)
    return figures


def run_bench(bench, folder, corner="tt", temp=27.0, vdd=1.8, res=None, cap=None, seed=None,
              netlist=None, params=None):
    """Runs benches/BENCH.sp at one point and returns its printed figures.

    res and cap (nom, high or low) replace the corner's own pairing; seed turns on
    device mismatch with that seed; netlist replaces the schematics of the cells.
    """
    source = ROOT / "benches" / f"{bench}.sp"
    if not source.is_file():
        raise SimulationError(f"no bench {source}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header(corner, temp, vdd, mismatch_seed=seed, res=res, cap=cap))
    netlist_path = folder / "cells.spice"
    netlist_path.write_text(Path(netlist).read_text() if netlist else schematic_netlist())
    stripped = folder / f"{bench}.source.sp"
    stripped.write_text(strip_cell_includes(source.read_text()))
    deck = folder / f"{bench}.sp"
    deck.write_text(compose(stripped, header_path, netlist_path, params=params))
    for stale in folder.glob("seq_*.txt"):
        stale.unlink()
    log = run_ngspice(deck, folder)
    figures = parse_figures(log)
    if not figures:
        raise SimulationError(f"{bench}: ngspice printed no figures")
    if bench in SEQUENCE_BENCHES:
        figures.update(sequence_figures(folder))
    return figures


def seeds(text):
    """'1-5' or '1,3,7' as a list of seeds."""
    if "-" in text:
        low, high = (int(part) for part in text.split("-", 1))
        return list(range(low, high + 1))
    return [int(part) for part in text.split(",")]


# Supply and temperature of each corner, as signoff runs it
CORNER_POINTS = {"tt": (27.0, 1.8), "ss": (-40.0, 1.7), "ff": (85.0, 1.9)}


def figure_range(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def run_name(command):
    """Command, date and commit of a run, for a generated document."""
    date = subprocess.run(["date"], capture_output=True, text=True).stdout.strip()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return command, date, commit + (" with uncommitted changes" if dirty else "")


def run_note(command):
    command, date, commit = run_name(command)
    return (f"Written by ``{command}`` on commit {commit}, {date}, on the schematics of the "
            "blocks. Each cell gives the figure's range over the cases that the bench prints "
            "it for.")


# Tables of doc/blocks.rst: a title and its columns (heading, figure) for each bench.
# A figure printed once for each carrier case carries the case as its suffix.
CASES = ("weak", "small", "nominal", "large")
TABLES = {
    "peak_detector_tb": [
        ("Detector, held values", [("Level (V)", "det_level_v"), ("Settling (mV)", "det_settle_mv"),
                                   ("A to B (mV)", "det_a_to_b_mv"), ("Slope (mV/dB)", "det_slope_mv_db"),
                                   ("Repeat (mV)", "det_repeat_mv")]),
        ("Detector, kickback and droop", [("Kick common (mV)", "det_kick_common_mv"),
                                          ("Kick differential (mV)", "det_kick_diff_mv"),
                                          ("Kick residual (mV)", "det_kick_residual_mv"),
                                          ("Droop (mV)", "det_droop_mv"),
                                          ("2 dB decision right", "det_decision_ok")]),
        ("Detector, follower voltages", [("Vgs max (V)", "det_follower_vgs_max"),
                                         ("Vgd max (V)", "det_follower_vgd_max"),
                                         ("Vds max (V)", "det_follower_vds_max"),
                                         ("Vgs after done (V)", "det_follower_vgs_after_done")]),
        ("Detector, bias", [("Current (uA)", "det_current_ua"),
                            ("Gate under vdd (V)", "det_gate_headroom_v"),
                            ("Comparator sink (V)", "det_margin_comparator_sink_v"),
                            ("Replica sink (V)", "det_margin_replica_sink_v"),
                            ("Replica source (V)", "det_margin_replica_source_v"),
                            ("Floor source (V)", "det_margin_floor_source_v"),
                            ("Sink (V)", "det_margin_sink_v")]),
    ],
    "strongarm_tb": [
        ("Comparator, held inputs", [("Decision (ns)", "cmp_decide_ns"), ("Cases", "cmp_cases"),
                                     ("Wrong", "cmp_wrong"), ("Offset (mV)", "cmp_offset_mv"),
                                     ("Noise (uV rms)", "cmp_noise_uv"), ("Gain", "cmp_preamp_gain")]),
        ("Comparator, kickback", [("Common (mV)", "cmp_kick_common_mv"),
                                  ("Differential (mV)", "cmp_kick_diff_mv"),
                                  ("Residual (mV)", "cmp_kick_residual_mv")]),
        ("Comparator, calibration sequence", [("Residual at compare (mV)", "cmp_seq_residual_mv"),
                                              ("Error at the holds (mV)", "cmp_seq_error_mv"),
                                              ("Flips", "cmp_seq_flips")]),
        ("Comparator, bias", [("Tail (V)", "cmp_margin_tail_v"),
                              ("Sink source (V)", "cmp_margin_sink_source_v"),
                              ("Sink A (V)", "cmp_margin_sink_a_v"),
                              ("Sink B (V)", "cmp_margin_sink_b_v")]),
    ],
}


def list_table(title, headings, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [headings] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def rst_tables(bench, runs):
    """The bench's tables, with a row for each run and carrier case and a column for
    each figure (its range over the run's cases where it is printed more than once).
    Figures of the bench's own prefix that no table names go into a last table, one row
    for each figure. ngspice also echoes every measure, and those lines are left out."""
    named = set()
    tables = []
    for title, columns in TABLES.get(bench, []):
        cased = any(f"{name}_{case}" in figures for _, figures in runs
                    for _, name in columns for case in CASES)
        rows = []
        for label, figures in runs:
            for case in CASES if cased else [None]:
                keys = [name if case is None else f"{name}_{case}" for _, name in columns]
                named.update(keys)
                if case is not None and not any(key in figures for key in keys):
                    continue
                cells = [figure_range(figures[key]) if key in figures else "not printed" for key in keys]
                rows.append([label] + ([case] if cased else []) + cells)
        headings = ["Point"] + (["Case"] if cased else []) + [heading for heading, _ in columns]
        tables.append(list_table(title, headings, rows))
    prefixes = {name.split("_")[0] + "_" for _, columns in TABLES.get(bench, []) for _, name in columns}
    others = [(label, name, figures[name]) for label, figures in runs for name in figures
              if name not in named and (not prefixes or name.startswith(tuple(prefixes)))]
    if others:
        rows = [[label, name, figure_range(values)] for label, name, values in others]
        tables.append(list_table(f"{bench}, other figures", ["Point", "Figure", "Value"], rows))
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block benches at corners, with optional mismatch seeds.")
    parser.add_argument("benches", nargs="+", help="names of decks under benches/")
    parser.add_argument("--corners", "--corner", default="tt", help="corners, with commas (tt, ss, ff)")
    parser.add_argument("--temp", type=float, help="temperature (default: the corner's own)")
    parser.add_argument("--vdd", type=float, help="supply (default: the corner's own)")
    parser.add_argument("--res", choices=["nom", "high", "low"])
    parser.add_argument("--cap", choices=["nom", "high", "low"])
    parser.add_argument("--seeds", type=seeds, help="mismatch seeds, as 1-5 or 1,3")
    parser.add_argument("--jobs", type=int, default=1, help="simulations at once, one thread each")
    parser.add_argument("--rst", help="also write the results as tables into this file")
    parser.add_argument("--dir", help="run folder (default build/blocks)")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNER_POINTS]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}; known: {', '.join(CORNER_POINTS)}")
    base = Path(args.dir or ROOT / "build/blocks")
    points = []
    for bench in args.benches:
        for corner in corners:
            temp = CORNER_POINTS[corner][0] if args.temp is None else args.temp
            vdd = CORNER_POINTS[corner][1] if args.vdd is None else args.vdd
            for seed in [None] if args.seeds is None else args.seeds:
                label = f"{corner}, {temp:g} C, {vdd:g} V, " + ("nominal" if seed is None else f"seed {seed}")
                folder = base / bench / (f"{corner}_{temp:g}C_{vdd:g}V_" + ("nominal" if seed is None else f"seed{seed}"))
                points.append((bench, label, folder, corner, temp, vdd, seed))

    def run(point):
        bench, label, folder, corner, temp, vdd, seed = point
        return run_bench(bench, folder, corner, temp, vdd, args.res, args.cap, seed)

    results = {}
    failed = False
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {pool.submit(run, point): point for point in points}
        for future in as_completed(futures):
            bench, label = futures[future][:2]
            try:
                figures = future.result()
            except SimulationError as exc:
                print(f"blocks: {bench}, {label}: {exc}", file=sys.stderr)
                failed = True
                continue
            results[(bench, label)] = figures
            print(f"# {bench}, {label}", flush=True)
            for name, values in figures.items():
                for value in values:
                    print(f"{name} = {value:.6g}", flush=True)
    if failed:
        return 1
    if args.rst:
        tables = [table for bench in args.benches
                  for table in rst_tables(bench, [(point[1], results[(bench, point[1])])
                                                  for point in points if point[0] == bench])]
        command = "python -m rapidtune.blocks " + " ".join(argv if argv is not None else sys.argv[1:])
        title = "Block benches over corners and mismatch"
        Path(args.rst).write_text("\n".join([title, "=" * len(title), "", run_note(command), ""] + tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
