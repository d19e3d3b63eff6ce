import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from rapidtune.spice import ROOT, SimulationError, parse_figures

SOURCES = ["model/model_params.sv", "model/lna_gain.sv", "model/detector_hold.sv",
           "model/comparator.sv", "model/calibration_model.sv", "rtl/tune_fsm.sv"]
TOP = "calibration_model"

START_LINE = re.compile(r"^# start (\d+): final code (\d+), best code (\d+), search (\S+) us, tuned ([01])$")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
FIGURES = ("s21_db", "loss_db", "search_us")


def write_params(path, mapping):
    """Writes the model's parameter file, one 'name value' line a parameter."""
    lines = []
    for name, value in mapping.items():
        if not NAME.match(str(name)):
            raise ValueError(f"parameter name {name!r} is not an identifier")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"parameter {name} is not finite: {value}")
        lines.append(f"{name} {value:g}\n")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(lines))
    return path


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimulationError(f"{name} (Icarus Verilog) is not on PATH")
    return path


def compile_image(sources, top, image):
    """Compiles Icarus sources (relative to the project) into image."""
    image = Path(image)
    image.parent.mkdir(parents=True, exist_ok=True)
    # iverilog keeps its temporary files under TMP, TMPDIR or TEMP, and make exports its
    # own TEMP (the temperature of the point, such as -40), so all three point here.
    scratch = str(image.parent.resolve())
    environment = dict(os.environ, TMP=scratch, TMPDIR=scratch, TEMP=scratch)
    done = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(image)]
                          + [str(ROOT / source) for source in sources],
                          capture_output=True, text=True, env=environment)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed on {top}: {(done.stdout + done.stderr).strip()}")
    return image


def run_image(image, plusargs=(), log=None):
    """Runs a compiled image and returns its output; a non-zero exit or a fatal fails."""
    done = subprocess.run([tool("vvp"), "-n", str(image)] + list(plusargs),
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    if log is not None:
        Path(log).write_text(text)
    problems = [line for line in text.splitlines()
                if line.startswith(("model:", "FATAL", "ERROR", "VVP ERROR"))]
    if done.returncode != 0 or any(line.startswith(("FATAL", "VVP")) for line in problems):
        detail = "; ".join(problems[:5]) or text.strip()[-300:]
        raise SimulationError(f"{Path(image).name} exited with {done.returncode}: {detail}")
    return done.stdout


def parse_model(text, starts):
    """The figures of each start, in the order of starts; anything missing or garbled fails."""
    results = []
    current = None
    for line in text.splitlines():
        match = START_LINE.match(line.strip())
        if match:
            start, code, best, _, tuned = match.groups()
            current = {"start": int(start), "code": int(code), "best": int(best), "tuned": int(tuned)}
            results.append(current)
            continue
        figures = parse_figures(line)
        for name in FIGURES:
            if name in figures:
                if current is None or name in current:
                    raise SimulationError(f"model: {name} printed outside a start's block")
                current[name] = figures[name][0]
    cases = parse_figures(text).get("model_cases")
    if cases != [float(len(starts))]:
        raise SimulationError(f"model: model_cases is {cases}, expected {len(starts)}")
    if [row["start"] for row in results] != list(starts):
        raise SimulationError(f"model: printed starts {[row['start'] for row in results]}, "
                              f"expected {list(starts)}")
    for row in results:
        missing = [name for name in FIGURES if name not in row]
        if missing:
            raise SimulationError(f"model: start {row['start']} printed no {', '.join(missing)}")
    return results


def run_model(params_path, folder, starts=None, seed=1):
    """Compiles and runs the model over the start codes; returns one dict a start."""
    starts = list(range(16)) if starts is None else [int(start) for start in starts]
    if not starts or any(not 0 <= start <= 15 for start in starts):
        raise SimulationError(f"model: start codes must lie in 0 to 15, got {starts}")
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise SimulationError(f"model: no parameter file {params_path}")
    folder = Path(folder)
    image = compile_image(SOURCES, TOP, folder / "calibration_model.vvp")
    text = run_image(image, [f"+params={params_path}", f"+starts={','.join(map(str, starts))}",
                             f"+seed={int(seed)}"], log=folder / "calibration_model.log")
    return parse_model(text, starts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibration on the real-number model.")
    parser.add_argument("--params", required=True, help="parameter file")
    parser.add_argument("--starts", help="start codes separated by commas (default 0 to 15)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--dir", default=str(ROOT / "build/model"), help="run folder")
    args = parser.parse_args(argv)
    try:
        starts = None if args.starts is None else [int(item) for item in args.starts.split(",")]
        rows = run_model(args.params, args.dir, starts, args.seed)
    except (SimulationError, ValueError) as exc:
        print(exc if str(exc).startswith("model:") else f"model: {exc}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"# start {row['start']}: final code {row['code']}, best code {row['best']}, "
              f"search {row['search_us']:.3f} us, tuned {row['tuned']}")
        print(f"s21_db = {row['s21_db']:.4f}")
        print(f"loss_db = {row['loss_db']:.4f}")
        print(f"search_us = {row['search_us']:.4f}")
    print(f"model_cases = {len(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
