import csv
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import spice
from .corners import header
from .spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
TABLE_DIR = ROOT / "build" / "tables"
PLOT_PATH = ROOT / "doc" / "plots" / "gmid_tables.png"

DEVICES = ("nfet_01v8", "nfet_01v8_lvt")
LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0)
WIDTH = 10.0   # um, two fingers of 5 um like the core devices
FINGERS = 2
VGS_SWEEP = (0.1, 1.8, 0.025)
VDS_SWEEP = (0.1, 1.8, 0.1)
DIFFUSION_LENGTH = 0.29   # um, contact-to-gate diffusion of one strip

COLUMNS = ("l", "vds", "vgs", "id_per_w", "gm_id", "ft", "gm_gds",
           "gds_per_w", "cgs_per_w", "cgd_per_w", "cgg_per_w")


def model_header(temperature=27.0):
    return header("tt", temperature, 1.8)


def diffusion(width, fingers):
    """Drain and source areas (um2) and perimeters (um) of a multi-finger device."""
    finger = width / fingers
    drain_strips = (fingers + 1) // 2
    source_strips = fingers + 1 - drain_strips
    area_d = drain_strips * finger * DIFFUSION_LENGTH
    area_s = source_strips * finger * DIFFUSION_LENGTH
    perimeter_d = drain_strips * 2 * (finger + DIFFUSION_LENGTH)
    perimeter_s = source_strips * 2 * (finger + DIFFUSION_LENGTH)
    return area_d, area_s, perimeter_d, perimeter_s


def mos_geometry(width, fingers):
    area_d, area_s, perimeter_d, perimeter_s = diffusion(width, fingers)
    return (f"ad={area_d:.4g} as={area_s:.4g} "
            f"pd={perimeter_d:.4g} ps={perimeter_s:.4g}")


def run_ngspice(deck, outputs, workdir=None):
    """Run one deck in batch mode and return its log and the named output files' text."""
    with tempfile.TemporaryDirectory(prefix="rapidtune_", dir=workdir) as folder:
        folder = Path(folder)
        (folder / "deck.sp").write_text(deck)
        log = spice.run_ngspice(folder / "deck.sp", folder)
        texts = {}
        for name in outputs:
            path = folder / name
            if not path.is_file():
                raise SimulationError(f"ngspice wrote no {name}")
            texts[name] = path.read_text()
    return log, texts


def parse_wrdata(text, expected_rows=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError("ngspice output has no data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise SimulationError(f"ngspice output line {number} has {len(fields)} fields, "
                                  f"expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SimulationError(f"ngspice output line {number} is not numeric") from error
    data = np.array(rows)
    if expected_rows is not None and len(rows) != expected_rows:
        raise SimulationError(f"ngspice output has {len(rows)} rows, expected {expected_rows}")
    if not np.all(np.isfinite(data)):
        raise SimulationError("ngspice output holds NaN or infinite values")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name.lower(), data[:, index])
    return columns


def sweep_points(start, stop, step):
    return int(round((stop - start) / step)) + 1


def internal_name(device, index):
    return f"m.x{index}.msky130_fd_pr__{device}"


def table_deck():
    vgs_start, vgs_stop, vgs_step = VGS_SWEEP
    vds_start, vds_stop, vds_step = VDS_SWEEP
    lines = ["* gm/ID tables", model_header(), "vd d 0 0.6", "vg g 0 0.6"]
    saves = []
    index = 0
    for device in DEVICES:
        for length in LENGTHS:
            lines.append(f"x{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                         f"nf={FINGERS} {mos_geometry(WIDTH, FINGERS)}")
            for quantity in ("id", "gm", "gds", "cgg", "cgs", "cgd", "cgso", "cgdo"):
                saves.append(f"@{internal_name(device, index)}[{quantity}]")
            index += 1
    lines += [
        ".control",
        "save g d " + " ".join(saves),
        f"dc vg {vgs_start} {vgs_stop} {vgs_step} vd {vds_start} {vds_stop} {vds_step}",
        "set wr_singlescale",
        "set wr_vecnames",
        "let vgs_value = v(g)",
        "let vds_value = v(d)",
        "wrdata sweep.txt vgs_value vds_value " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def build_tables():
    rows_expected = sweep_points(*VGS_SWEEP) * sweep_points(*VDS_SWEEP)
    _, texts = run_ngspice(table_deck(), ["sweep.txt"])
    columns = parse_wrdata(texts["sweep.txt"], rows_expected)
    tables = {}
    index = 0
    for device in DEVICES:
        records = []
        for length in LENGTHS:
            name = internal_name(device, index)
            try:
                drain = columns[f"@{name}[id]"]
                gm = columns[f"@{name}[gm]"]
                gds = columns[f"@{name}[gds]"]
                # BSIM4 reports intrinsic -dQg/dV without the overlap terms
                overlap_s = columns[f"@{name}[cgso]"]
                overlap_d = columns[f"@{name}[cgdo]"]
                cgs = overlap_s - columns[f"@{name}[cgs]"]
                cgd = overlap_d - columns[f"@{name}[cgd]"]
                cgg = overlap_s + overlap_d + columns[f"@{name}[cgg]"]
            except KeyError as error:
                raise SimulationError(f"ngspice output lacks {error.args[0]}") from error
            vgs = columns["vgs_value"]
            vds = columns["vds_value"]
            current = np.maximum(drain, 1e-15)
            block = np.column_stack([
                np.full_like(vgs, length), vds, vgs, drain / WIDTH, gm / current,
                gm / (2 * np.pi * cgg), gm / np.maximum(gds, 1e-15), gds / WIDTH,
                cgs / WIDTH, cgd / WIDTH, cgg / WIDTH])
            records.append(block)
            index += 1
        tables[device] = np.vstack(records)
    return tables


def write_tables(tables):
    TABLE_DIR.mkdir(parents=True, exist_ok=True)
    for device, data in tables.items():
        with open(TABLE_DIR / f"{device}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            for row in data:
                writer.writerow([f"{value:.6g}" for value in row])


def load_table(device):
    path = TABLE_DIR / f"{device}.csv"
    if not path.is_file():
        raise SimulationError(f"{path} is missing; run python -m rapidtune.tables first")
    with open(path) as handle:
        reader = csv.reader(handle)
        header = next(reader)
        if tuple(header) != COLUMNS:
            raise SimulationError(f"{path} has unexpected columns {header}")
        data = np.array([[float(value) for value in row] for row in reader])
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def operating_point(table, length, vds, gm_id):
    """Interpolate one row of a table at a given L, Vds and gm/ID (above threshold side)."""
    select = np.isclose(table["l"], length) & np.isclose(table["vds"], vds)
    if not np.any(select):
        raise ValueError(f"no table rows at L={length} um, Vds={vds} V")
    rows = {name: values[select] for name, values in table.items()}
    order = np.argsort(rows["vgs"])
    rows = {name: values[order] for name, values in rows.items()}
    peak = int(np.argmax(rows["gm_id"]))
    falling = {name: values[peak:] for name, values in rows.items()}
    if not falling["gm_id"][-1] <= gm_id <= falling["gm_id"][0]:
        raise ValueError(f"gm/ID {gm_id} outside {falling['gm_id'][-1]:.1f} "
                         f"to {falling['gm_id'][0]:.1f} at L={length}")
    key = falling["gm_id"][::-1]
    return {name: float(np.interp(gm_id, key, values[::-1]))
            for name, values in falling.items()}


def plot_tables(tables):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=100)
    for device, data in tables.items():
        for length, style in ((0.15, "-"), (0.5, "--")):
            select = np.isclose(data[:, 0], length) & np.isclose(data[:, 1], 0.6)
            rows = data[select]
            rows = rows[rows[:, 3] > 1e-9]
            label = f"{device} L={length}"
            left.plot(rows[:, 4], rows[:, 5] / 1e9, style, label=label)
            right.semilogy(rows[:, 4], rows[:, 3] * 1e6, style, label=label)
    left.set_xlabel("gm/ID (1/V)")
    left.set_ylabel("fT (GHz)")
    right.set_xlabel("gm/ID (1/V)")
    right.set_ylabel("ID/W (uA/um)")
    left.set_xlim(0, 30)
    right.set_xlim(0, 30)
    left.grid(True, alpha=0.3)
    right.grid(True, alpha=0.3)
    right.legend(fontsize=6)
    figure.suptitle("tt, 27 C, Vds = 0.6 V", fontsize=8)
    figure.tight_layout()
    PLOT_PATH.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT_PATH)
    plt.close(figure)


def main():
    try:
        tables = build_tables()
    except SimulationError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    write_tables(tables)
    plot_tables(tables)
    for device in DEVICES:
        print(f"wrote {TABLE_DIR / (device + '.csv')}")
    print(f"wrote {PLOT_PATH}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
