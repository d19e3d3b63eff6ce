import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
STA_SCRIPT = FLOW_DIR / "sta.tcl"
CHECKS_SCRIPT = FLOW_DIR / "checks.tcl"

PLATFORM = "sky130hd"
DESIGN = "tune_fsm"
FLOW_OUTPUTS = ("logs", "objects", "reports", "results")
MAX_CORES = 4

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
CORNER_LINE = re.compile(r"^corner (\S+)\s*$")
COUNT_LINE = re.compile(r"^(drc_violations|antenna_violations) (\S+)\s*$")
PRINT_LINE = re.compile(r"^([A-Z_]+): ?(.*)$")
DRC_MARKER = re.compile(r"^violation type:", re.MULTILINE)


class FlowError(RuntimeError):
    """The flow failed, or one of its reports is missing or can't be read."""


# REPORT READERS

def parse_slacks(text, source="sta log"):
    """Corner name, worst setup slack and worst hold slack (ns) of one STA log."""
    corners = [match.group(1) for line in text.splitlines() if (match := CORNER_LINE.match(line))]
    if len(corners) != 1:
        raise FlowError(f"{source}: expected one 'corner' line, found {len(corners)}")
    slacks = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in slacks:
            raise FlowError(f"{source}: worst slack {kind} printed twice")
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"{source}: worst slack {kind} is not a number: {value!r}")
        slacks[kind] = float(value)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"{source}: no 'worst slack {kind}' line")
    return corners[0], slacks["max"], slacks["min"]


def parse_counts(text, source="check log"):
    """DRC and antenna violation counts printed by checks.tcl."""
    counts = {}
    for line in text.splitlines():
        match = COUNT_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in counts:
            raise FlowError(f"{source}: {name} printed twice")
        if not value.isdigit():
            raise FlowError(f"{source}: {name} is not a count: {value!r}")
        counts[name] = int(value)
    for name in ("drc_violations", "antenna_violations"):
        if name not in counts:
            raise FlowError(f"{source}: no '{name}' line")
    return counts["drc_violations"], counts["antenna_violations"]


def count_drc_markers(text):
    """Violations listed in a DRC report of the detailed router."""
    return len(DRC_MARKER.findall(text))


def worst_slacks(per_corner):
    """Worst setup and hold slack over corners given as {corner: (setup, hold)}."""
    if not per_corner:
        raise FlowError("no corner was timed")
    setup = min(values[0] for values in per_corner.values())
    hold = min(values[1] for values in per_corner.values())
    return setup, hold


def parse_make_print(text, names):
    """Values of 'make print-NAME' lines as {NAME: [words]}."""
    values = {}
    for line in text.splitlines():
        match = PRINT_LINE.match(line)
        if match and match.group(1) in names:
            values[match.group(1)] = match.group(2).split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow's configuration has no {', '.join(missing)}")
    return values


# RUNNING THE TOOLS

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts (no Makefile)")
    return Path(home)


def core_count():
    return max(1, min(MAX_CORES, len(os.sched_getaffinity(0))))


def tool_environment(run_dir):
    env = dict(os.environ)
    # Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
    env["TMPDIR"] = "/tmp"
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"
    env["WORK_HOME"] = str(run_dir)
    return env


def make_command(run_dir, *targets):
    return ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={run_dir}", f"NUM_CORES={core_count()}", *targets]


def run_logged(command, run_dir, log_path, env, what):
    with open(log_path, "w") as log:
        done = subprocess.run(command, cwd=run_dir, env=env, stdout=log,
                              stderr=subprocess.STDOUT, text=True)
    text = Path(log_path).read_text()
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"{what} exited with {done.returncode} (log {log_path}):\n{tail}")
    return text


def run_flow(run_dir, env):
    for name in FLOW_OUTPUTS:
        shutil.rmtree(run_dir / name, ignore_errors=True)
    run_logged(make_command(run_dir), run_dir, run_dir / "flow.log", env, "the flow")


def corner_libraries(run_dir, env):
    corners = parse_make_print(
        run_logged(make_command(run_dir, "print-CORNERS"), run_dir, run_dir / "corners.log",
                   env, "make print-CORNERS"), ["CORNERS"])["CORNERS"]
    names = [f"{corner.upper()}_LIB_FILES" for corner in corners]
    values = parse_make_print(
        run_logged(make_command(run_dir, *(f"print-{name}" for name in names)), run_dir,
                   run_dir / "libraries.log", env, "make print-*_LIB_FILES"), names)
    return {corner: values[name] for corner, name in zip(corners, names)}


def final_files(run_dir):
    results = run_dir / "results" / PLATFORM / DESIGN / "base"
    files = {"odb": results / "6_final.odb", "spef": results / "6_final.spef"}
    for path in files.values():
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    return files


def openroad(script, run_dir, log_name, env, what):
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    return run_logged(command, run_dir, run_dir / log_name, env, what)


def time_corner(corner, libraries, files, run_dir, env):
    env = dict(env, FINAL_ODB=str(files["odb"]), FINAL_SPEF=str(files["spef"]),
               FLOW_SDC=str(SDC), CORNER_NAME=corner, CORNER_LIBS=" ".join(libraries))
    log_name = f"sta_{corner}.log"
    text = openroad(STA_SCRIPT, run_dir, log_name, env, f"STA at the {corner} corner")
    name, setup, hold = parse_slacks(text, log_name)
    if name != corner:
        raise FlowError(f"{log_name}: timed corner {name}, expected {corner}")
    return setup, hold


def check_layout(files, run_dir, env):
    drc_report = run_dir / "final_drc.rpt"
    env = dict(env, FINAL_ODB=str(files["odb"]), DRC_REPORT=str(drc_report),
               ANTENNA_REPORT=str(run_dir / "final_antenna.rpt"))
    text = openroad(CHECKS_SCRIPT, run_dir, "checks.log", env, "the routing checks")
    drc, antenna = parse_counts(text, "checks.log")
    if not drc_report.is_file():
        raise FlowError(f"the DRC check wrote no {drc_report}")
    listed = count_drc_markers(drc_report.read_text())
    if listed != drc:
        raise FlowError(f"{drc_report} lists {listed} violations, the checker counted {drc}")
    return drc, antenna


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="OpenROAD flow of tune_fsm on sky130hd, timed at its slow and fast corners.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--no-run", action="store_true",
                        help="read the figures of an earlier run in the folder")
    args = parser.parse_args(argv)
    run_dir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    try:
        run_dir.mkdir(parents=True, exist_ok=True)
        env = tool_environment(run_dir)
        if not args.no_run:
            run_flow(run_dir, env)
        files = final_files(run_dir)
        libraries = corner_libraries(run_dir, env)
        per_corner = {}
        for corner, files_of_corner in libraries.items():
            per_corner[corner] = time_corner(corner, files_of_corner, files, run_dir, env)
            setup, hold = per_corner[corner]
            print(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
        setup, hold = worst_slacks(per_corner)
        drc, antenna = check_layout(files, run_dir, env)
        print(f"routed block: {drc} DRC and {antenna} antenna violations")
    except FlowError as error:
        print(f"fsm_flow: error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {drc + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
