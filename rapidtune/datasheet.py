import argparse
import io
import math
import resource
import shlex
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from . import calibration, corners, rf
from .blocks import run_name
from .corners import cells_netlist, header
from .sparam import CODES, two_port
from .spice import ROOT, SimulationError, parse_figures, read_wrdata

POINTS = {"tt": (27.0, 1.8), "ss": (-40.0, 1.7), "ff": (85.0, 1.9)}
PARTS = ("s21", "nf", "cal", "p1db")
PLOTS = ROOT / "doc/plots"
FILES = {
    "s21": "datasheet_s21_codes.png",
    "nf": "datasheet_nf_match.png",
    "cal": "datasheet_calibration.png",
    "p1db": "datasheet_compression.png",
}

SPOT_HZ = 866e6
BAND_HZ = (600e6, 1200e6)
BAND_POINTS = 121

CARRIER_HZ = 866e6
CALIBRATION_DBM = -25.0
SETTLE_S = 30e-9
MIN_CYCLES = 10
SAMPLES_PER_CYCLE = 48
COMPRESSION_DB = 1.0
GAIN_AGREEMENT_DB = 0.5     # transient small-signal gain against S21 of the AC run

JOB_NAMES = {"sweep": "sweep at", "cal": "calibration from start", "p1db": "compression bench at"}


# SWEEPS
def sweep(folder, code, run):
    frequency, s = two_port(folder, code, run, prefix="ds")
    noise = read_wrdata(folder / f"ds_{code}_noise{run}.txt", 1)
    if noise.shape[0] != frequency.size or not np.allclose(noise[:, 0], frequency):
        raise SimulationError(f"code {code}: the {run} noise run is not on the AC run's frequencies")
    return frequency, s, rf.noise_figure_db(noise[:, 1])


def code_curves(folder, code):
    spot, s_spot, nf_spot = sweep(folder, code, "866")
    if spot.size != 1 or abs(spot[0] - SPOT_HZ) > 1:
        raise SimulationError(f"code {code}: the spot run is not at 866 MHz")
    band, s_band, nf_band = sweep(folder, code, "band")
    low, high = BAND_HZ
    if band.size != BAND_POINTS or abs(band[0] - low) > 1 or abs(band[-1] - high) > 1:
        raise SimulationError(f"code {code}: the sweep is not {BAND_POINTS} points from "
                              f"{low / 1e6:g} to {high / 1e6:g} MHz")
    return {
        "code": code,
        "s21_db": float(rf.db20(s_spot[0, 1, 0])),
        "s11_db": float(rf.db20(s_spot[0, 0, 0])),
        "s22_db": float(rf.db20(s_spot[0, 1, 1])),
        "nf_db": float(nf_spot[0]),
        "frequency": band,
        "s21_band_db": rf.db20(s_band[:, 1, 0]),
        "s11_band_db": rf.db20(s_band[:, 0, 0]),
        "s22_band_db": rf.db20(s_band[:, 1, 1]),
        "nf_band_db": nf_band,
    }


def best_code(rows):
    """The code of highest S21 at 866 MHz."""
    if not rows:
        raise SimulationError("no codes were read")
    gains = [row["s21_db"] for row in rows]
    return rows[int(np.argmax(gains))]["code"]


def read_sweeps(folder):
    rows = [code_curves(folder, code) for code in CODES]
    return {"rows": rows, "best": rows[best_code(rows)]}


# COMPRESSION
def carrier_power_dbm(time, voltage, settle=SETTLE_S, frequency=CARRIER_HZ, load_ohm=50.0):
    """Carrier power into load_ohm over the last whole cycles after settle, resampled
    to a uniform grid."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 2 or time.shape != voltage.shape or np.any(np.diff(time) <= 0):
        raise rf.MeasurementError("the waveform has too few, unequal or unordered samples")
    cycles = math.floor((time[-1] - settle) * frequency + 1e-6)
    if cycles < MIN_CYCLES:
        raise rf.MeasurementError(f"{max(cycles, 0)} whole cycles after settling, "
                                  f"{MIN_CYCLES} are needed")
    start = time[-1] - cycles / frequency
    if start < time[0]:
        raise rf.MeasurementError("the waveform starts after the settling time")
    first = max(int(np.searchsorted(time, start)) - 1, 0)
    if np.max(np.diff(time[first:])) > 1 / (20 * frequency):
        raise rf.MeasurementError("the time step is too coarse for the carrier")
    # Linear interpolation of 25 ps samples reads the carrier about 0.015 dB low, at
    # every level alike.
    grid = start + np.arange(cycles * SAMPLES_PER_CYCLE) / (SAMPLES_PER_CYCLE * frequency)
    return rf.tone_power_dbm(grid, np.interp(grid, time, voltage), [frequency], load_ohm)[0]


def compression_point(input_dbm, output_dbm, drop_db=COMPRESSION_DB):
    """Input power where the gain falls drop_db below its value at the lowest level,
    interpolated between the levels that bracket it. Returns (input dBm, reference gain)."""
    pin = np.asarray(input_dbm, dtype=float)
    pout = np.asarray(output_dbm, dtype=float)
    if pin.shape != pout.shape or pin.size < 3:
        raise rf.MeasurementError("at least three levels with one output power each are needed")
    order = np.argsort(pin)
    pin, gain = pin[order], (pout - np.asarray(input_dbm, dtype=float))[order]
    if np.any(np.diff(pin) == 0):
        raise rf.MeasurementError("an input level is repeated")
    reference = gain[0]
    target = reference - drop_db
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise rf.MeasurementError(f"the gain does not fall by {drop_db:g} dB up to {pin[-1]:g} dBm")
    index = below[0]
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return float(pin[index - 1] + fraction * (pin[index] - pin[index - 1])), float(reference)


def read_compression(folder, log):
    levels = parse_figures(log).get("input_dbm")
    if not levels:
        raise SimulationError("the compression bench printed no input level")
    output = []
    for level in levels:
        data = read_wrdata(folder / f"compression_{level:g}.txt", 1)
        output.append(carrier_power_dbm(data[:, 0], data[:, 1]))
    p1db, reference = compression_point(levels, output)
    return {"input_dbm": np.array(levels), "gain_db": np.array(output) - np.array(levels),
            "p1db_in_dbm": p1db, "gain_small_db": reference}


# SIMULATION
class Point:
    def __init__(self, corner, base, extracted):
        if corner not in POINTS:
            raise SimulationError(f"unknown corner {corner!r}; known: {', '.join(POINTS)}")
        self.corner = corner
        self.temp, self.vdd = POINTS[corner]
        self.core = "extracted core" if extracted else "schematic core"
        self.folder = Path(base) / corner
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.spice"
        self.header.write_text(header(corner, self.temp, self.vdd))
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text(cells_netlist(extracted=extracted))

    @property
    def label(self):
        return f"{self.corner}, {self.temp:g} C, {self.vdd:g} V, {self.core}"


def run_deck(point, bench, folder, params=None):
    return corners.run_deck(bench, folder, point.header, point.netlist, params)


def run_sweeps(point):
    folder = point.folder / "rf"
    run_deck(point, "datasheet_rf", folder)
    return read_sweeps(folder)


def run_compression(point, code, s21_db):
    folder = point.folder / "compression"
    log = run_deck(point, "compression", folder, {"code": code})
    result = read_compression(folder, log)
    if abs(result["gain_small_db"] - s21_db) > GAIN_AGREEMENT_DB:
        raise SimulationError(f"the transient's gain at {result['input_dbm'].min():g} dBm is "
                              f"{result['gain_small_db']:.2f} dB against S21 of {s21_db:.2f} dB")
    result["code"] = code
    return result


def run_calibration(point, start):
    folder = point.folder / f"calibration_start{start}"
    time, wave = calibration.run_transient(start, folder, point.header, point.netlist, CALIBRATION_DBM)
    return {"time": time, "wave": wave, "figures": calibration.transient_figures(time, wave, point.vdd)}


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(plt, fig, path, run_line):
    fig.text(0.005, 0.005, run_line, fontsize=6, color="0.4", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.025, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=90)
    plt.close(fig)

    # A palette of 256 colours keeps 16 antialiased curves under 100 kB.
    from PIL import Image
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)


def plot_s21(path, point, sweeps, run_line):
    plt = pyplot()
    fig, axis = plt.subplots(figsize=(7.8, 5.0))
    colours = plt.get_cmap("viridis")
    best = sweeps["best"]["code"]
    for row in sweeps["rows"]:
        width = 1.8 if row["code"] == best else 0.9
        axis.plot(row["frequency"] / 1e6, row["s21_band_db"], lw=width,
                  color=colours(row["code"] / 15), label=str(row["code"]))
    axis.axvline(SPOT_HZ / 1e6, color="0.3", ls="--", lw=0.8)
    axis.text(SPOT_HZ / 1e6 + 5, axis.get_ylim()[0] + 0.5, "866 MHz", fontsize=8, color="0.3")
    axis.set_xlim(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("S21 (dB)")
    axis.grid(True, lw=0.3)
    axis.legend(title="code", fontsize=7, title_fontsize=7, ncol=2, loc="upper right")
    axis.set_title(f"S21 at every bank code, {point.label} (best code {best}, "
                   f"{sweeps['best']['s21_db']:.2f} dB)", fontsize=9)
    finish(plt, fig, path, run_line)


def plot_noise_match(path, points, sweeps, run_line):
    plt = pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7.8, 5.0))
    for colour, corner in zip(("C0", "C3", "C2"), points):
        row = sweeps[corner]["best"]
        point = points[corner]
        label = f"{corner}, {point.temp:g} C, {point.vdd:g} V, code {row['code']}"
        frequency = row["frequency"] / 1e6
        top.plot(frequency, row["nf_band_db"], color=colour, lw=1.2, label=label)
        bottom.plot(frequency, row["s11_band_db"], color=colour, lw=1.2, label=f"S11, {corner}")
        bottom.plot(frequency, row["s22_band_db"], color=colour, lw=1.0, ls="--", label=f"S22, {corner}")
    for axis in (top, bottom):
        axis.axvline(SPOT_HZ / 1e6, color="0.3", ls="--", lw=0.8)
        axis.grid(True, lw=0.3)
    top.set_ylabel("NF (dB)")
    top.legend(fontsize=7)
    bottom.set_ylabel("S11, S22 (dB)")
    bottom.set_xlabel("frequency (MHz)")
    bottom.set_xlim(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6)
    bottom.legend(fontsize=7, ncol=3)
    core = next(iter(points.values())).core
    top.set_title(f"NF (source at 290 K), S11 and S22 at each corner's best code, {core}", fontsize=9)
    finish(plt, fig, path, run_line)


def plot_calibrations(path, point, searches, run_line):
    plt = pyplot()
    fig, axes = plt.subplots(2, len(searches), sharex="col", sharey="row", figsize=(7.8, 5.0),
                             gridspec_kw={"height_ratios": (2, 1)}, squeeze=False)
    for column, (start, search) in enumerate(sorted(searches.items())):
        top, bottom = axes[0, column], axes[1, column]
        micro = search["time"] * 1e6
        wave, figures = search["wave"], search["figures"]
        top.plot(micro, wave["detector"], lw=0.4, color="0.6", label="detector")
        top.plot(micro, wave["hold_a"], lw=0.8, label="hold_a")
        top.plot(micro, wave["hold_b"], lw=0.8, label="hold_b")
        top.set_title(f"start {start}: search {figures['search_us']:.2f} us, final code {figures['code']}",
                      fontsize=8)
        top.grid(True, lw=0.3)
        times = [when * 1e6 for when, _ in figures["steps"]] + [micro[-1]]
        codes = [code for _, code in figures["steps"]]
        bottom.step(times, codes + [codes[-1]], where="post", lw=1.0)
        bottom.set_ylim(-0.5, 15.5)
        bottom.set_yticks([0, 5, 10, 15])
        bottom.set_xlabel("time (us)")
        bottom.grid(True, lw=0.3)
    axes[0, 0].set_ylabel("V")
    axes[0, 0].legend(fontsize=7, loc="lower right")
    axes[1, 0].set_ylabel("code")
    fig.suptitle(f"Calibration from start codes 0 and 15, {point.label}, carrier {CALIBRATION_DBM:g} dBm", fontsize=9)
    finish(plt, fig, path, run_line)


def plot_compression(path, point, result, run_line):
    plt = pyplot()
    fig, axis = plt.subplots(figsize=(7.8, 5.0))
    axis.plot(result["input_dbm"], result["gain_db"], "o-", lw=1.2, ms=4)
    axis.axhline(result["gain_small_db"] - COMPRESSION_DB, color="0.4", ls=":", lw=0.8)
    axis.axvline(result["p1db_in_dbm"], color="C3", ls="--", lw=0.9)
    axis.annotate(f"input P1dB {result['p1db_in_dbm']:.1f} dBm",
                  (result["p1db_in_dbm"], result["gain_small_db"] - COMPRESSION_DB),
                  xytext=(-120, -30), textcoords="offset points", fontsize=8,
                  arrowprops={"arrowstyle": "->", "lw": 0.6})
    axis.set_xlabel("available input power at rf_in (dBm)")
    axis.set_ylabel("gain at 866 MHz (dB)")
    axis.grid(True, lw=0.3)
    axis.set_title(f"Gain against carrier power, {point.label}, code {result['code']}", fontsize=9)
    finish(plt, fig, path, run_line)


# MAIN
def parse_parts(text):
    parts = [item.strip() for item in text.split(",") if item.strip()]
    unknown = [item for item in parts if item not in PARTS]
    if unknown or not parts:
        raise ValueError(f"unknown part {', '.join(unknown) or '(none)'}; known: {', '.join(PARTS)}")
    return parts


def print_sweep(point, sweeps):
    best = sweeps["best"]
    print(f"# {point.label}: best code {best['code']}, at 866 MHz S21 {best['s21_db']:.2f} dB, "
          f"NF {best['nf_db']:.2f} dB, S11 {best['s11_db']:.2f} dB, S22 {best['s22_db']:.2f} dB", flush=True)


def simulate(parts, points, jobs):
    """Runs the benches that the parts need, at most jobs at once. The compression bench
    waits for the tt sweep, which gives it the best code."""
    tt = points["tt"]
    results = {"sweep": {}, "cal": {}, "p1db": {}}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {}
        if {"s21", "nf", "p1db"} & set(parts):
            pending[pool.submit(run_sweeps, tt)] = ("sweep", "tt")
        if "cal" in parts:
            for start in calibration.START_CODES:
                pending[pool.submit(run_calibration, tt, start)] = ("cal", start)
        for corner in points:
            if corner != "tt":
                pending[pool.submit(run_sweeps, points[corner])] = ("sweep", corner)

        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                kind, key = pending.pop(future)
                try:
                    result = future.result()
                except (SimulationError, rf.MeasurementError) as exc:
                    for other in pending:
                        other.cancel()
                    raise SimulationError(f"{JOB_NAMES[kind]} {key}: {exc}") from exc
                results[kind][key] = result

                if kind == "sweep":
                    print_sweep(points[key], result)
                    if key == "tt" and "p1db" in parts:
                        best = result["best"]
                        pending[pool.submit(run_compression, tt, best["code"], best["s21_db"])] = ("p1db", key)
                elif kind == "cal":
                    figures = result["figures"]
                    print(f"# {tt.label}, start {key}: final code {figures['code']}, "
                          f"search {figures['search_us']:.2f} us", flush=True)
                else:
                    print(f"# {tt.label}, code {result['code']}: small-signal gain "
                          f"{result['gain_small_db']:.2f} dB at {result['input_dbm'].min():g} dBm")
                    print(f"p1db_in_dbm = {result['p1db_in_dbm']:.2f}", flush=True)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's curves, simulated and plotted.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--only", default=",".join(PARTS), help=f"parts to make ({','.join(PARTS)})")
    parser.add_argument("--dir", default=str(ROOT / "build/datasheet"), help="run folders")
    parser.add_argument("--plots", default=str(PLOTS), help="where the PNGs go")
    parser.add_argument("--schematic", action="store_true", help="simulate lna_core's schematic")
    parser.add_argument("--command", help="command named in the run line")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        parts = parse_parts(args.only)
    except ValueError as exc:
        parser.error(str(exc))
    command = args.command or "python -m rapidtune.datasheet " + shlex.join(sys.argv[1:] if argv is None else argv)
    command, date, commit = run_name(command.strip())
    run_line = f"rapidtune.datasheet: {command}, commit {commit}, {date}"
    plots = Path(args.plots)

    try:
        corners = ["tt", "ss", "ff"] if "nf" in parts else ["tt"]
        points = {corner: Point(corner, args.dir, not args.schematic) for corner in corners}
        results = simulate(parts, points, args.jobs)
        tt = points["tt"]
        if "s21" in parts:
            plot_s21(plots / FILES["s21"], tt, results["sweep"]["tt"], run_line)
        if "nf" in parts:
            plot_noise_match(plots / FILES["nf"], points, results["sweep"], run_line)
        if "cal" in parts:
            plot_calibrations(plots / FILES["cal"], tt, results["cal"], run_line)
        if "p1db" in parts:
            plot_compression(plots / FILES["p1db"], tt, results["p1db"]["tt"], run_line)
    except (SimulationError, rf.MeasurementError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1

    for part in parts:
        print(f"# plot: {plots / FILES[part]}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice took {usage.ru_utime + usage.ru_stime:.0f} CPU s in all")
    print(f"# run: {command} on commit {commit}, {date}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
