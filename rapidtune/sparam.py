import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .rf import MeasurementError, db20, noise_figure_db, rollett_k, s_from_ac, worst_near_best
from .spice import SimulationError, read_wrdata

CODES = range(16)


def edwards_sinsky_mu(s):
    """Edwards-Sinsky stability factor for each frequency of an (n, 2, 2) array; the
    two-port is unconditionally stable where it exceeds 1."""
    s = np.asarray(s, dtype=complex)
    delta = s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]
    below = np.abs(s[..., 1, 1] - delta * np.conj(s[..., 0, 0])) + np.abs(s[..., 0, 1] * s[..., 1, 0])
    if np.any(below == 0):
        raise MeasurementError("S22 - delta S11* and S12 S21 are both zero, so mu is undefined")
    return (1 - np.abs(s[..., 0, 0]) ** 2) / below


def port_voltages(path):
    data = read_wrdata(path, 4)
    frequency = data[:, 0]
    for column in (2, 4, 6):
        if not np.allclose(data[:, column], frequency):
            raise SimulationError(f"{Path(path).name}: frequency columns disagree")
    return frequency, data[:, 1] + 1j * data[:, 3], data[:, 5] + 1j * data[:, 7]


def two_port(folder, code, band, prefix="sp"):
    frequency, v1f, v2f = port_voltages(folder / f"{prefix}_{code}_f{band}.txt")
    frequency_r, v1r, v2r = port_voltages(folder / f"{prefix}_{code}_r{band}.txt")
    if frequency.shape != frequency_r.shape or not np.allclose(frequency, frequency_r):
        raise SimulationError(f"code {code}: forward and reverse sweeps differ")
    return frequency, s_from_ac(v1f, v2f, v1r, v2r)


def code_figures(folder, code):
    frequency, s = two_port(folder, code, "866")
    if frequency.size != 1 or abs(frequency[0] - 866e6) > 1:
        raise SimulationError(f"code {code}: the spot run is not at 866 MHz")
    band, s_band = two_port(folder, code, "band")
    if band.min() > 1.0001e8 or band.max() < 4.9999e9:
        raise SimulationError(f"code {code}: the sweep does not cover 0.1 to 5 GHz")
    noise = read_wrdata(folder / f"sp_{code}_noise.txt", 1)
    return {
        "code": code,
        "s": s[0],
        "s21_db": float(db20(s[0, 1, 0])),
        "s11_db": float(db20(s[0, 0, 0])),
        "s22_db": float(db20(s[0, 1, 1])),
        "nf_db": float(noise_figure_db(noise[0, 1])),
        "k_min": float(np.min(rollett_k(s_band))),
        "mu_min": float(np.min(edwards_sinsky_mu(s_band))),
        "band": band,
        "s_band": s_band,
    }


def summary(rows):
    gains = [row["s21_db"] for row in rows]
    best = rows[int(np.argmax(gains))]
    return {
        "nf_db": worst_near_best(gains, [row["nf_db"] for row in rows]),
        "s11_db": worst_near_best(gains, [row["s11_db"] for row in rows]),
        "s22_db": worst_near_best(gains, [row["s22_db"] for row in rows]),
        "k_min": min(row["k_min"] for row in rows),
        "mu_min": min(row["mu_min"] for row in rows),
        "s21_best_db": best["s21_db"],
        "best_code": best["code"],
    }


def summary_codes(rows):
    """The code that each summary figure is taken from."""
    gains = np.array([row["s21_db"] for row in rows])
    near = np.flatnonzero(gains >= gains.max() - 0.5)
    codes = {"s21_best_db": int(np.argmax(gains)), "best_code": int(np.argmax(gains))}
    for name in ("nf_db", "s11_db", "s22_db"):
        values = np.array([rows[index][name] for index in near])
        codes[name] = int(near[np.argmax(values)])
    codes["k_min"] = int(np.argmin([row["k_min"] for row in rows]))
    codes["mu_min"] = int(np.argmin([row["mu_min"] for row in rows]))
    return codes


def write_touchstone(path, row):
    """Touchstone file of one code's S-parameters over the band, with 866 MHz added."""
    frequency = np.append(row["band"], 866e6)
    s = np.concatenate([row["s_band"], row["s"][np.newaxis]])
    order = np.argsort(frequency)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"! rapidtune-lna at code {row['code']}, written by rapidtune.sparam\n")
        handle.write("# Hz S RI R 50\n")
        for index in order:
            values = [s[index, 0, 0], s[index, 1, 0], s[index, 0, 1], s[index, 1, 1]]
            handle.write(f"{frequency[index]:.6e} "
                         + " ".join(f"{v.real:.9e} {v.imag:.9e}" for v in values) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the sparam bench from the files that its deck wrote.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--touchstone", help="write the best code's S-parameters here")
    parser.add_argument("--table", action="store_true", help="print a line for each code")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    try:
        rows = [code_figures(folder, code) for code in CODES]
    except (SimulationError, MeasurementError, ValueError) as exc:
        print(f"sparam: {exc}", file=sys.stderr)
        return 1
    if args.table:
        for row in rows:
            print(f"# code {row['code']:2d}  S21 {row['s21_db']:6.2f} dB  S11 {row['s11_db']:6.2f} dB"
                  f"  S22 {row['s22_db']:6.2f} dB  NF {row['nf_db']:5.2f} dB  Kmin {row['k_min']:6.2f}"
                  f"  mu min {row['mu_min']:6.3f}")
    figures = summary(rows)
    codes = summary_codes(rows)
    if args.touchstone:
        write_touchstone(Path(args.touchstone), rows[figures["best_code"]])
    for name, value in figures.items():
        if args.table and name != "best_code":
            print(f"# {name} is taken from code {codes[name]}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
