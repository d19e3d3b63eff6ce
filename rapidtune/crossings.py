import argparse
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import sparam
from .blocks import run_bench, run_name, strip_cell_includes
from .corners import cells_netlist, compose, header
from .rf import MeasurementError
from .spice import ROOT, SimulationError, run_ngspice

FETS = ("ss", "ff")
PAIRINGS = (("high", "high"), ("high", "low"), ("low", "high"), ("low", "low"))
TEMPS = (-40.0, 85.0)
SUPPLIES = (1.7, 1.9)

# The detector and comparator benches take close to 3 CPU minutes a point, so they run at the four
# points furthest apart: slow, cold and low supply against fast, hot and high supply,
# each with the two mixed pairings that signoff's corners cannot express.
FAR_POINTS = (("ss", "high", "low", -40.0, 1.7), ("ss", "low", "high", -40.0, 1.7),
              ("ff", "high", "low", 85.0, 1.9), ("ff", "low", "high", 85.0, 1.9))

# BLOCKS
# Each column is (figure, how repeated values reduce, format).
BLOCKS = {
    "core": {"bench": "sparam", "title": "Core (sparam bench)", "points": "all",
             "columns": [("s21_best_db", "one", ".2f"), ("best_code", "one", ".0f"),
                         ("nf_db", "one", ".2f"), ("s11_db", "one", ".1f"),
                         ("s22_db", "one", ".1f"), ("k_min", "one", ".2f")]},
    "tank": {"bench": "lna_core_ac", "title": "Tank and bank (lna_core_ac bench)", "points": "all",
             "columns": [("best_code", "one", ".0f"), ("q_bank_min", "one", ".1f"),
                         ("q_bank_off", "one", ".1f"), ("step_min_pct", "one", ".2f"),
                         ("step_max_pct", "one", ".2f"), ("monotonic", "one", ".0f"),
                         ("swing_m20dbm_v", "one", ".2f"), ("m2_pair_v", "one", ".2f"),
                         ("bank_pair_v", "one", ".2f"), ("bank_drain_min_v", "one", ".2f")]},
    "bias": {"bench": "startup", "title": "Bias (startup bench)", "points": "all",
             "columns": [("design_ma", "one", ".3f"), ("settle_us", "max", ".3f"),
                         ("core_ma", "min", ".3f"), ("startup_ua", "max", ".3f")]},
    "detector": {"bench": "peak_detector_tb", "title": "Peak detector (peak_detector_tb)",
                 "points": "far",
                 "columns": [("det_level_v_nominal", "one", ".3f"),
                             ("det_slope_mv_db_nominal", "one", ".2f"),
                             ("det_settle_mv_nominal", "one", ".3f"),
                             ("det_a_to_b_mv_nominal", "one", ".3f"),
                             ("det_repeat_mv_nominal", "one", ".3f"),
                             ("det_level_v_large", "one", ".3f"),
                             ("det_follower_vgs_max_large", "one", ".2f")]},
    "comparator": {"bench": "strongarm_tb", "title": "Comparator (strongarm_tb)", "points": "far",
                   "columns": [("cmp_wrong", "one", ".0f"), ("cmp_decide_ns", "max", ".2f"),
                               ("cmp_kick_common_mv", "max", ".2f"),
                               ("cmp_kick_diff_mv", "maxabs", ".3f"),
                               ("cmp_offset_mv", "maxabs", ".3f"), ("cmp_noise_uv", "one", ".0f")]},
}

# LIMITS
# (block, figure, lower, upper). The core's S21 limit is the one for the extracted core,
# which the core block simulates. An on switch holds its
# drain within millivolts of vss, so the junction check allows 0.1 V of forward bias.
LIMITS = [("core", "s21_best_db", 10.3, 12.0), ("core", "nf_db", None, 3.5),
          ("core", "s11_db", None, -9.0), ("core", "k_min", 1.0, None),
          ("tank", "best_code", 2, 13), ("tank", "q_bank_min", 25.0, None),
          ("tank", "q_bank_off", 25.0, None), ("tank", "step_min_pct", 1.3, None),
          ("tank", "step_max_pct", None, 2.1), ("tank", "monotonic", 1, None),
          ("tank", "m2_pair_v", None, 1.98), ("tank", "bank_pair_v", None, 1.98),
          ("tank", "bank_drain_min_v", -0.1, None),
          ("bias", "settle_us", None, 1.0), ("bias", "startup_ua", None, 1.0)]
SPREAD_LIMIT_DB = 2.0


def all_points():
    return [(fet, res, cap, temp, vdd) for fet, (res, cap), temp, vdd
            in itertools.product(FETS, PAIRINGS, TEMPS, SUPPLIES)]


def points_of(block):
    return list(FAR_POINTS) if BLOCKS[block]["points"] == "far" else all_points()


def label(point):
    fet, res, cap, temp, vdd = point
    return f"{fet}_res{res}_cap{cap}_{temp:g}C_{vdd:g}V"


def reduce(values, how, name):
    if not values:
        raise SimulationError(f"no value for {name}")
    if how == "one":
        if len(values) != 1:
            raise SimulationError(f"{name} printed {len(values)} times")
        return values[0]
    if how == "max":
        return max(values)
    if how == "min":
        return min(values)
    if how == "maxabs":
        return max(values, key=abs)
    raise ValueError(f"unknown reduction {how}")


def table_row(block, figures):
    return {name: reduce(figures.get(name, []), how, name)
            for name, how, _ in BLOCKS[block]["columns"]}


# SIMULATION
def run_sparam(folder, point):
    """The sparam deck prints no figures, so it is composed here the way run_bench
    composes a block bench, and its data files are read with rapidtune.sparam."""
    fet, res, cap, temp, vdd = point
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header(fet, temp, vdd, res=res, cap=cap))
    netlist_path = folder / "cells.spice"
    netlist_path.write_text(cells_netlist())
    stripped = folder / "sparam.source.sp"
    stripped.write_text(strip_cell_includes((ROOT / "benches/sparam.sp").read_text()))
    deck = folder / "sparam.sp"
    deck.write_text(compose(stripped, header_path, netlist_path))
    run_ngspice(deck, folder)
    rows = [sparam.code_figures(folder, code) for code in sparam.CODES]
    return {name: [float(value)] for name, value in sparam.summary(rows).items()}


def run_point(block, point, base):
    folder = base / block / label(point)
    if BLOCKS[block]["bench"] == "sparam":
        figures = run_sparam(folder, point)
    else:
        fet, res, cap, temp, vdd = point
        figures = run_bench(BLOCKS[block]["bench"], folder, fet, temp, vdd, res, cap)
    return table_row(block, figures)


# CHECKS
def misses(results):
    """Every figure outside its limit, and the core's S21 spread, as text lines."""
    found = []
    for block, name, lower, upper in LIMITS:
        for point, row in results.get(block, {}).items():
            if row is None:
                continue
            value = row[name]
            if lower is not None and not value >= lower:
                found.append(f"{block} {name} = {value:.4g} at {label(point)}, limit {lower:g} or more")
            if upper is not None and not value <= upper:
                found.append(f"{block} {name} = {value:.4g} at {label(point)}, limit {upper:g} or less")
    gains = [row["s21_best_db"] for row in results.get("core", {}).values() if row is not None]
    if gains and max(gains) - min(gains) > SPREAD_LIMIT_DB:
        found.append(f"core S21 spread {max(gains) - min(gains):.2f} dB, limit {SPREAD_LIMIT_DB:g} dB")
    return found


def core_summary(results):
    rows = {point: row for point, row in results.get("core", {}).items() if row is not None}
    if not rows:
        return None
    gains = {point: row["s21_best_db"] for point, row in rows.items()}
    low = min(gains, key=gains.get)
    high = max(gains, key=gains.get)
    return {"low": (gains[low], low), "high": (gains[high], high),
            "spread": gains[high] - gains[low],
            "nf": max(row["nf_db"] for row in rows.values()),
            "s11": max(row["s11_db"] for row in rows.values()),
            "k": min(row["k_min"] for row in rows.values())}


# DOCUMENT
def rst_table(headings, rows):
    widths = [max(len(text) for text in column) for column in zip(headings, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(headings, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return lines


def block_table(block, rows):
    columns = BLOCKS[block]["columns"]
    headings = ["fet", "res", "cap", "temp (C)", "vdd (V)"] + [name for name, _, _ in columns]
    body = []
    for point in points_of(block):
        fet, res, cap, temp, vdd = point
        row = rows.get(point)
        cells = [fet, res, cap, f"{temp:g}", f"{vdd:g}"]
        if row is None:
            cells += ["failed"] * len(columns)
        else:
            cells += [format(row[name], spec) for name, _, spec in columns]
        body.append(cells)
    return rst_table(headings, body)


def display_path(folder):
    """A run folder as the project's relative path where it lies inside the project."""
    folder = Path(folder).resolve()
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        return str(folder)


def write_doc(path, results, failures, found, run, folder):
    command, date, commit = run
    lines = ["Passive crossings", "=================", "",
             "signoff's corners pair the resistor and capacitor corners (both high or both",
             "low). This run sets each transistor extreme against all four res and cap",
             "pairings, at -40 and 85 C and at 1.7 and 1.9 V, and runs the shortest bench",
             "of each block there. The core's figures (sparam bench) are from the extracted",
             "lna_core with the other blocks' schematics; every other figure is from the",
             "schematics.", "",
             f"The run was ``{command}`` on commit {commit}, {date}. The run folders are",
             f"under {display_path(folder)}/.", ""]
    summary = core_summary(results)
    if summary:
        low, low_point = summary["low"]
        high, high_point = summary["high"]
        lines += ["Core summary", "------------", "",
                  "We take S21 at the best code of the sparam bench, which is where the",
                  "calibration lands within its loss.", ""]
        lines += rst_table(["Figure", "Limit", "Value", "Point"], [
            ["lowest S21 (dB)", "10.3 extracted", f"{low:.2f}", label(low_point)],
            ["highest S21 (dB)", "12", f"{high:.2f}", label(high_point)],
            ["S21 spread (dB)", "2", f"{summary['spread']:.2f}", ""],
            ["worst NF (dB)", "3.5", f"{summary['nf']:.2f}", ""],
            ["worst S11 (dB)", "-9", f"{summary['s11']:.1f}", ""],
            ["lowest Rollett K", "1", f"{summary['k']:.2f}", ""]])
        lines.append("")
    lines += ["Misses", "------", ""]
    if found or failures:
        lines += [f"- {text}" for text in found]
        lines += [f"- {block} at {label(point)} failed: {error}" for block, point, error in failures]
    else:
        lines.append("Every tabulated figure with a limit is inside it.")
    lines.append("")
    for block in BLOCKS:
        if block not in results:
            continue
        title = BLOCKS[block]["title"]
        lines += [title, "-" * len(title), ""]
        if block == "tank":
            lines += ["This bench drives the core from an ideal 150 uA and a 1.2 V vcas. Its stress",
                      "copy holds the best code under a -20 dBm carrier and gives the worst terminal",
                      "pair of M2 (m2_pair_v) and of the bank switches (bank_pair_v), and the lowest",
                      "switch drain (bank_drain_min_v), over the last 50 ns of a 110 ns transient.",
                      "The tank swing is the linear one at -20 dBm.", ""]
        if BLOCKS[block]["points"] == "far":
            lines += ["This bench takes close to 3 CPU minutes a point, so it ran at the four",
                      "points furthest apart (slow, cold, 1.7 V against fast, hot, 1.9 V, each",
                      "with both mixed pairings) and not at all 32.", ""]
        lines += block_table(block, results[block])
        lines.append("")
    Path(path).write_text("\n".join(lines))


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Block benches and sparam at the passive crossings.")
    parser.add_argument("--blocks", default=",".join(BLOCKS),
                        help=f"comma-separated subset of {', '.join(BLOCKS)}")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, one thread each")
    parser.add_argument("--dir", default=str(ROOT / "build/crossings"), help="run folders")
    parser.add_argument("--doc", default=str(ROOT / "doc/crossings.rst"), help="document to write")
    parser.add_argument("--command", default="make crossings", help="command named in the document")
    args = parser.parse_args(argv)
    blocks = [name.strip() for name in args.blocks.split(",") if name.strip()]
    unknown = [name for name in blocks if name not in BLOCKS]
    if unknown or not blocks:
        parser.error(f"unknown block {', '.join(unknown)}; known: {', '.join(BLOCKS)}")
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    base = Path(args.dir)
    jobs = [(block, point) for block in blocks for point in points_of(block)]
    results = {block: {} for block in blocks}
    failures = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_point, block, point, base): (block, point) for block, point in jobs}
        for future in as_completed(futures):
            block, point = futures[future]
            try:
                row = future.result()
            except (SimulationError, MeasurementError, ValueError) as exc:
                results[block][point] = None
                failures.append((block, point, str(exc)))
                print(f"{block:<11}{label(point):<34}FAILED: {exc}", flush=True)
                continue
            results[block][point] = row
            text = "  ".join(f"{name} {format(row[name], spec)}" for name, _, spec in BLOCKS[block]["columns"])
            print(f"{block:<11}{label(point):<34}{text}", flush=True)
    found = misses(results)
    write_doc(args.doc, results, failures, found, run_name(args.command), args.dir)
    for text in found:
        print(f"miss: {text}")
    print(f"crossings: {len(jobs) - len(failures)} of {len(jobs)} points ran, {len(found)} misses; "
          f"written to {args.doc}")
    if failures:
        print(f"crossings: {len(failures)} simulations failed", file=sys.stderr)
        return 1
    return 2 if found else 0


if __name__ == "__main__":
    sys.exit(main())
