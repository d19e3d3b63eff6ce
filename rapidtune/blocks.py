import argparse
import re
import sys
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="One block bench at one point, with optional mismatch seeds.")
    parser.add_argument("bench", help="name of a deck under benches/")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--res", choices=["nom", "high", "low"])
    parser.add_argument("--cap", choices=["nom", "high", "low"])
    parser.add_argument("--seeds", type=seeds, help="mismatch seeds, as 1-5 or 1,3")
    parser.add_argument("--dir", help="run folder (default build/blocks/BENCH)")
    args = parser.parse_args(argv)
    base = Path(args.dir or ROOT / "build/blocks" / args.bench)
    runs = [None] if args.seeds is None else args.seeds
    try:
        for seed in runs:
            label = "nominal" if seed is None else f"seed {seed}"
            folder = base / ("nominal" if seed is None else f"seed{seed}")
            figures = run_bench(args.bench, folder, args.corner, args.temp, args.vdd,
                                args.res, args.cap, seed)
            print(f"# {args.bench}, {args.corner}, {args.temp:g} C, {args.vdd:g} V, {label}")
            for name, values in figures.items():
                for value in values:
                    print(f"{name} = {value:.6g}")
    except SimulationError as exc:
        print(f"blocks: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
