import shutil
import subprocess
from pathlib import Path

import pytest

from rapidtune.spice import parse_figures

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def climb(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    image = tmp_path_factory.mktemp("climb") / "climb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(ROOT / "tests/cases/fsm_climb_tb.sv"), str(ROOT / "rtl/tune_fsm.sv")],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True,
                         timeout=300)
    figures = parse_figures(run.stdout)
    assert figures["cases"] == [6144.0]
    return figures


def test_every_start_with_a_fixed_offset_of_2_mv(climb):
    assert climb["offset_failures"] == [0.0]


def test_errors_toward_the_held_best(climb):
    assert climb["toward_best_failures"] == [0.0]


def test_errors_of_1_mv_toward_the_new_sample(climb):
    assert climb["toward_new_1mv_failures"] == [0.0]


def test_search_fits_74_cycles(climb):
    assert climb["worst_cycles"] == [74.0]


@pytest.mark.xfail(strict=True, reason="listed miss: a one-signed 2 mV error toward each new "
                   "sample lets false wins walk the best code down the slope (up to 0.87 dB); "
                   "see doc/design_review.rst")
def test_errors_of_2_mv_toward_the_new_sample(climb):
    assert climb["toward_new_2mv_failures"] == [0.0]
