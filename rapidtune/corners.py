import os
import re
from pathlib import Path

from .spice import ROOT, SimulationError, kit_root, run_ngspice, standard_cells

CORNERS = {
    "tt": ("tt", "nom", "nom", "res_typical__cap_typical"),
    "ss": ("ss", "high", "high", "res_high__cap_high"),
    "ff": ("ff", "low", "low", "res_low__cap_low"),
}

RESCAP_NAMES = {"nom": "typical", "high": "high", "low": "low"}

CELLS = ["lna_core", "bias_gen", "peak_detector", "strongarm"]


def header(corner, temp, vdd, mismatch_seed=None, res=None, cap=None):
    """Model header of a corner; res and cap, if given, replace its resistor and
    capacitor parameter sets (nom, high or low) alone."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    fet, corner_res, corner_cap, rescap = CORNERS[corner]
    res = res or corner_res
    cap = cap or corner_cap
    # The kit's interconnect file for the pairing, where it has one (it pairs high
    # and low only). Its via and metal values reach no device of the design, whose res
    # and cap corners come from the parameter files below.
    paired = f"res_{RESCAP_NAMES.get(res, res)}__cap_{RESCAP_NAMES.get(cap, cap)}"
    if (kit_root() / f"libs.tech/combined/rescap/{paired}.spice").is_file():
        rescap = paired
    models = kit_root() / "libs.tech/combined"
    lines = [f"* {corner}, {vdd} V, {temp} C",
             f".param MC_MM_SWITCH={0 if mismatch_seed is None else 1}",
             ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"continuous/parameters_fet_{fet}", f"continuous/parameters_res_{res}",
                 f"continuous/parameters_cap_{cap}", "continuous/models_global",
                 "continuous/models_fet", "continuous/models_bjt", "continuous/models_diodes",
                 "continuous/models_resistors", "continuous/models_capacitors",
                 f"corners/{fet}", f"corners/{fet}/specialized_cells", f"rescap/{rescap}",
                 f"rescap/{rescap}__lin"):
        path = models / f"{name}.spice"
        if not path.is_file():
            raise SimulationError(f"missing kit model file {path}")
        lines.append(f".include {path}")
    if mismatch_seed is not None:
        lines.append(f".option seed={mismatch_seed}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


EXTRACTED_CORE = ROOT / "build/layout/lna_core.reduced.spice"


def cells_netlist(extracted=True):
    """Includes of every cell, with the drawn lna_core as extracted unless asked otherwise."""
    parts = []
    for cell in CELLS:
        path = EXTRACTED_CORE if extracted and cell == "lna_core" else ROOT / "circuits" / f"{cell}.spice"
        if not path.is_file():
            hint = "; run make extract first" if path == EXTRACTED_CORE else ""
            raise SimulationError(f"missing cell {path}{hint}")
        parts.append(f".include {path}")
    return "\n".join(parts) + "\n"


def point_files(folder, corner, temp, vdd, extracted=True):
    """Run folder, model header and cells netlist of a command bench's point, with its
    corner, temperature and supply. Under signoff they are signoff's own; otherwise
    they are written into folder for the point given."""
    if os.environ.get("SIGNOFF_HEADER"):
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), os.environ.get("SIGNOFF_CORNER", corner),
                float(os.environ.get("SIGNOFF_TEMP", temp)), float(os.environ["SIGNOFF_VDD"]))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header(corner, temp, vdd))
    netlist_path = folder / "cells.spice"
    netlist_path.write_text(cells_netlist(extracted=extracted))
    return folder, header_path, netlist_path, corner, temp, vdd


def schematic_netlist():
    return cells_netlist(extracted=False)


def compose(deck, header_path, netlist_path, params=None, replace=None):
    """A bench deck with the model header, the kit's standard cells and the cells'
    netlist in front; .param lines named in params take the given values."""
    lines = Path(deck).read_text().splitlines()
    title, body = lines[0], lines[1:]
    params = dict(params or {})
    replace = dict(replace or {})
    out = [title, f".include {header_path}", f".include {standard_cells()}",
           f".include {netlist_path}"]
    seen = set()
    for line in body:
        match = re.match(r"^\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if match and match.group(1) in params:
            line = f".param {match.group(1)}={params[match.group(1)]}"
            seen.add(match.group(1))
        for old, new in replace.items():
            if old in line:
                line = line.replace(old, new)
                seen.add(old)
        line = re.sub(r"^(\.include\s+)(circuits|benches)/", rf"\1{ROOT}/\2/", line)
        out.append(line)
    missing = (set(params) | set(replace)) - seen
    if missing:
        raise SimulationError(f"{Path(deck).name} has no place for {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def run_deck(name, folder, header_path, netlist_path, params=None):
    """Composes benches/NAME.sp into folder with the point's header and cells, runs it
    and returns ngspice's log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(compose(ROOT / f"benches/{name}.sp", header_path, netlist_path, params=params))
    return run_ngspice(deck, folder)
