import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|doanalyses: (?!pause requested)|"
                        r"timestep too small|singular matrix|could not find a valid modelname",
                        re.IGNORECASE)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    """ngspice failed, or its output can't be read."""


def ngspice_path():
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not on PATH")
    return path


def run_ngspice(deck, folder, timeout=1800):
    """Runs one deck in batch mode in folder and returns its log; any error fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = Path(deck)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    try:
        done = subprocess.run([ngspice_path(), "-b", str(deck.resolve())], cwd=folder,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{deck.name}: ngspice ran past {timeout} s") from exc
    log = done.stdout + done.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    check_log(log, deck.name)
    if done.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {done.returncode}")
    return log


def check_log(log, name="ngspice"):
    """Raises on any error line that ngspice printed."""
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            raise SimulationError(f"{name}: {line.strip()}")


def parse_figures(text):
    """Lines 'name = number' as a dict of lists; a line 'name = garbage' fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise SimulationError(f"figure {name} is not a number: {value!r}")
        figures.setdefault(name.lower(), []).append(float(value))
    return figures


def one_figure(figures, name):
    values = figures.get(name.lower())
    if not values:
        raise SimulationError(f"ngspice printed no value for {name}")
    if len(values) > 1:
        raise SimulationError(f"ngspice printed {name} {len(values)} times")
    return values[0]


def read_wrdata(path, columns):
    """Reads an ngspice wrdata file of `columns` vectors (each a scale and a value
    column, complex ones a scale and two) into an array of shape (rows, 2*columns)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name}: ngspice wrote no data file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise SimulationError(f"{path.name}:{number}: {len(fields)} fields, "
                                      f"expected {2 * columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as exc:
                raise SimulationError(f"{path.name}:{number}: {exc}") from exc
    if not rows:
        raise SimulationError(f"{path.name}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: not every value is finite")
    return data


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / "sky130A"
    if not kit.is_dir():
        raise SimulationError(f"no sky130A kit under {root}")
    return kit


def standard_cells():
    path = kit_root() / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    return path
