import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from .corners import CELLS, CORNERS, compose, header, schematic_netlist
from .spice import ROOT, SimulationError, parse_figures, run_ngspice

CELL_INCLUDE = re.compile(r"^\.include\s+circuits/(\w+)\.spice\s*$", re.IGNORECASE)


def strip_cell_includes(deck_text):
    """The deck's own copies of the listed cells, which the composed netlist replaces."""
    lines = []
    for line in deck_text.splitlines():
        match = CELL_INCLUDE.match(line.strip())
        if match and match.group(1) in CELLS:
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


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
    log = run_ngspice(deck, folder)
    figures = parse_figures(log)
    if not figures:
        raise SimulationError(f"{bench}: ngspice printed no figures")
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


def rst_table(bench, runs):
    """A list-table of one bench: a row a run, a column a figure (its range over the
    bench's cases where it prints more than one)."""
    names = []
    for _, figures in runs:
        names += [name for name in figures if name not in names]
    lines = [f".. list-table:: {bench}", "   :header-rows: 1", "",
             "   * - point"] + [f"     - {name}" for name in names]
    for label, figures in runs:
        lines.append(f"   * - {label}")
        lines += [f"     - {figure_range(figures[name]) if name in figures else 'not printed'}"
                  for name in names]
    return "\n".join(lines) + "\n"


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
        tables = [rst_table(bench, [(point[1], results[(bench, point[1])])
                                    for point in points if point[0] == bench])
                  for bench in args.benches]
        command = "python -m rapidtune.blocks " + " ".join(argv if argv is not None else sys.argv[1:])
        title = "Block benches over corners and mismatch"
        Path(args.rst).write_text("\n".join([title, "=" * len(title), "", run_note(command), ""] + tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
