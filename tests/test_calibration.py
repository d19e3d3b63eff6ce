import numpy as np
import pytest

from rapidtune import calibration
from rapidtune.spice import SimulationError

VDD = 1.8


def waves(tuned_end):
    """Reset released at 2 us, done at 3 us, 1 mA from the supply, code 5 throughout."""
    time = np.linspace(0, 4e-6, 4001)
    wave = {
        "vdd": np.full_like(time, VDD),
        "rst_n": np.where(time >= 2e-6, VDD, 0.0),
        "done": np.where(time >= 3e-6, VDD, 0.0),
        "tuned": np.where(time >= 3e-6, tuned_end, 0.0),
        "i_vsup": np.full_like(time, -1e-3),
    }
    for bit, name in enumerate(("code0", "code1", "code2", "code3")):
        wave[name] = np.full_like(time, VDD * ((5 >> bit) & 1))
    return time, wave


def test_figures_of_known_edges():
    figures = calibration.transient_figures(*waves(VDD), VDD)
    assert figures["search_us"] == pytest.approx(1.0, abs=2e-3)
    assert figures["power_mw"] == pytest.approx(1.8)
    assert figures["code"] == 5
    assert figures["tuned"] == 1


def test_tuned_low_reads_zero():
    assert calibration.transient_figures(*waves(0.0), VDD)["tuned"] == 0


def test_tuned_between_levels_fails():
    with pytest.raises(SimulationError, match="tuned"):
        calibration.transient_figures(*waves(0.9), VDD)


@pytest.mark.parametrize("level, label", [(-35.0, "35"), (-30.0, "30")])
def test_weak_label(level, label):
    assert calibration.weak_label(level) == label


@pytest.mark.parametrize("level", [-34.5, 0.0, 5.0])
def test_weak_label_refuses_odd_levels(level):
    with pytest.raises(ValueError):
        calibration.weak_label(level)
