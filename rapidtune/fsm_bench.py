import argparse
import os
import sys
from pathlib import Path

from rapidtune.model_run import compile_image, run_image
from rapidtune.spice import ROOT, SimulationError, one_figure, parse_figures

BENCH_SOURCES = ["model/model_params.sv", "model/lna_gain.sv", "model/detector_hold.sv",
                 "model/comparator.sv", "model/fsm_tb.sv", "rtl/tune_fsm.sv"]
RESET_SOURCES = ["model/fsm_reset_tb.sv", "rtl/tune_fsm.sv"]


def parse_bench(text):
    """Failures, cases and the failing cases' lines of the self-checking bench."""
    figures = parse_figures(text)
    failures = one_figure(figures, "failures")
    cases = one_figure(figures, "cases")
    if cases < 1:
        raise SimulationError("fsm_tb ran no case")
    failing = [line for line in text.splitlines() if line.startswith("# fail:")]
    if len(failing) != failures:
        raise SimulationError(f"fsm_tb counts {failures:g} failures but names {len(failing)}")
    return {"failures": int(failures), "cases": int(cases), "failing": failing,
            "worst_loss_db": one_figure(figures, "worst_loss_db"),
            "worst_cycles": int(one_figure(figures, "worst_cycles"))}


def parse_reset(text):
    """Unknown outputs and samples of the reset test."""
    figures = parse_figures(text)
    unknown = one_figure(figures, "unknown_outputs")
    samples = one_figure(figures, "samples")
    if samples < 1:
        raise SimulationError("fsm_reset_tb sampled nothing")
    return {"unknown_outputs": int(unknown), "samples": int(samples)}


def run_bench(folder, plusargs=()):
    image = compile_image(BENCH_SOURCES, "fsm_tb", Path(folder) / "fsm_tb.vvp")
    return parse_bench(run_image(image, plusargs, log=Path(folder) / "fsm_tb.log"))


def run_reset(folder):
    image = compile_image(RESET_SOURCES, "fsm_reset_tb", Path(folder) / "fsm_reset_tb.vvp")
    return parse_reset(run_image(image, log=Path(folder) / "fsm_reset_tb.log"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="tune_fsm's self-checking bench and reset test.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else build/fsm)")
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build/fsm")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench = run_bench(folder)
        reset = run_reset(folder)
    except SimulationError as exc:
        print(f"fsm_bench: {exc}", file=sys.stderr)
        return 1
    print(f"# fsm_tb (real-number model): {bench['cases']} cases, worst loss "
          f"{bench['worst_loss_db']:.3f} dB, longest search {bench['worst_cycles']} cycles")
    for line in bench["failing"]:
        print(line)
    print(f"failures = {bench['failures']}")
    print(f"# fsm_reset_tb: {reset['samples']} output samples from reset on")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
