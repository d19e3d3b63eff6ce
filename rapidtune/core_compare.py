import argparse
import cmath
import os
import re
import sys
from pathlib import Path

from rapidtune import spice
from rapidtune.spice import ROOT, SimulationError

REDUCED = ROOT / "build/layout/lna_core.reduced.spice"
FIGURES = ("best_code", "s21_db", "nf_db", "s11_re", "s11_im")


def without_core(netlist):
    """The extracted cells with lna_core's own subcircuit taken out."""
    kept, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1:2] == ["lna_core"]:
            inside = True
        if not inside:
            kept.append(line)
        if inside and words[:1] and words[0].lower() == ".ends":
            inside = False
    if len(kept) == len(netlist.splitlines()):
        raise SimulationError("the extracted netlist holds no lna_core")
    return "\n".join(kept) + "\n"


def deck(header, cells, title):
    """benches/core.sp on the given cells."""
    body = (ROOT / "benches/core.sp").read_text().splitlines()[1:]
    return "\n".join([f"core_compare: {title}", f".include {header}", *cells, *body]) + "\n"


def figures(log, name):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line.strip())
        if match and match.group(1) in FIGURES:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"{name}: ngspice printed {line.strip()!r}") from error
    missing = [key for key in FIGURES if key not in values]
    if missing:
        raise SimulationError(f"{name}: ngspice printed no {', '.join(missing)}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="the reduced lna_core beside the RC extraction in benches/core.sp")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        parser.error("run under signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST")
    folder = Path(folder)
    try:
        if not REDUCED.exists():
            raise SimulationError(f"there is no {REDUCED.relative_to(ROOT)}; run make extract")
        others = folder / "cells_without_core.spice"
        others.write_text(without_core(Path(netlist).read_text()))

        # The two netlists run in decks of their own, so that neither's operating
        # point tolerances act on the other's.
        results = {}
        kit_cells = f".include {spice.standard_cells()}"
        for name, cells in (("rc", [kit_cells, f".include {netlist}"]),
                            ("reduced", [kit_cells, f".include {others}", f".include {REDUCED}"])):
            path = folder / name / f"core_{name}.sp"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(deck(header, cells, f"{name} netlist of lna_core"))
            results[name] = figures(spice.run_ngspice(path, path.parent), path.name)
    except (OSError, SimulationError) as exc:
        print(f"core_compare: {exc}", file=sys.stderr)
        return 1

    rc, reduced = results["rc"], results["reduced"]
    s11 = [complex(values["s11_re"], values["s11_im"]) for values in (rc, reduced)]
    print(f"# best code: RC {rc['best_code']:.0f}, reduced {reduced['best_code']:.0f}")
    print(f"s21_rc_db = {rc['s21_db']:.4f}")
    print(f"s21_reduced_db = {reduced['s21_db']:.4f}")
    print(f"s21_diff_db = {abs(reduced['s21_db'] - rc['s21_db']):.4f}")
    print(f"nf_rc_db = {rc['nf_db']:.4f}")
    print(f"nf_reduced_db = {reduced['nf_db']:.4f}")
    print(f"nf_diff_db = {abs(reduced['nf_db'] - rc['nf_db']):.4f}")
    print(f"s11_rc_db = {20 * cmath.log10(abs(s11[0])).real:.3f}")
    print(f"s11_reduced_db = {20 * cmath.log10(abs(s11[1])).real:.3f}")
    print(f"s11_diff = {abs(s11[1] - s11[0]):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
