import numpy as np
import pytest

from rapidtune import model
from rapidtune.spice import SimulationError

KNOWN = {
    "tank_l_h": model.TANK_L, "tank_c_fixed_f": 2.40e-12, "tank_c_bit0_f": 0.07e-12,
    "tank_c_bit1_f": 0.15e-12, "tank_c_bit2_f": 0.30e-12, "tank_c_bit3_f": 0.61e-12,
    "tank_q0": 3.8, "tank_q_per_code": -0.03, "s21_peak_db0": 12.5,
    "s21_peak_db_per_code": -0.15, "input_f_hz": 790e6, "input_q": 2.5,
}
FREQUENCY = np.linspace(696e6, 1036e6, 69)


def sweep(params, tank_over_s21_db=6.0):
    s21 = 10 ** (model.gain_db(params, FREQUENCY) / 20) * np.exp(0.3j)
    return FREQUENCY, s21, s21 * 10 ** (tank_over_s21_db / 20)


def test_carrier_emf_of_minus_25_dbm():
    assert model.carrier_emf(-25) == pytest.approx(0.03557, abs=1e-5)
    assert model.carrier_emf(-19) / model.carrier_emf(-25) == pytest.approx(np.sqrt(10 ** 0.6))


def test_tank_resonance_and_detuning():
    params = dict(KNOWN, input_q=0.0, tank_q_per_code=0.0, s21_peak_db_per_code=0.0)
    f0 = 1 / (2 * np.pi * np.sqrt(model.TANK_L * 2.40e-12))
    assert model.gain_db(params, [f0], codes=[0])[0, 0] == pytest.approx(12.5)
    # x = f/f0 - f0/f = 1/Q gives half the power
    detuned = f0 * (1 / 3.8 + np.sqrt(1 / 3.8 ** 2 + 4)) / 2
    assert model.gain_db(params, [detuned], codes=[0])[0, 0] == pytest.approx(12.5 - 10 * np.log10(2))


def test_frequency_falls_as_the_code_rises():
    gain = model.gain_db(dict(KNOWN, input_q=0.0), FREQUENCY)
    peaks = FREQUENCY[np.argmax(gain, axis=1)]
    assert np.all(np.diff(peaks) <= 0) and peaks[0] > peaks[15]


def test_gain_fit_recovers_known_parameters():
    params, fit = model.fit_gain(*sweep(KNOWN))
    assert fit["rms_db"] < 1e-3
    assert params["tank_over_s21_db"] == pytest.approx(6.0, abs=1e-6)
    for name in ("tank_c_fixed_f", "tank_c_bit0_f", "tank_c_bit3_f", "tank_q0", "s21_peak_db0",
                 "input_f_hz"):
        assert params[name] == pytest.approx(KNOWN[name], rel=1e-3), name


def test_gain_sweep_without_866_mhz_fails():
    frequency, s21, tank = sweep(KNOWN)
    with pytest.raises(SimulationError, match="866"):
        model.fit_gain(frequency + 2e6, s21, tank)


def test_gain_fit_far_off_fails():
    frequency, s21, tank = sweep(KNOWN)
    noisy = s21 * 10 ** (np.random.default_rng(3).normal(0, 1.0, s21.shape) / 20)
    with pytest.raises(SimulationError, match="rms"):
        model.fit_gain(frequency, noisy, tank)


def detector_figures(c0=0.76, gain=0.8, knee=0.14, a_to_b=-0.4e-3, settle=1e-3):
    amplitude = np.repeat([0.05, 0.093, 0.173, 0.322, 0.6], 2)
    held = model.detector_curve(amplitude, c0, gain, knee) + a_to_b * (np.arange(10) % 2)
    figures = {"reset_level": [0.59]}
    for index in range(10):
        figures[f"amplitude_{index}"] = [amplitude[index]]
        figures[f"held_{index}"] = [held[index]]
        figures[f"track_{index}"] = [held[index] - settle]
    for index in range(5):
        figures[f"droop_{index}"] = [100.0 * index]
    return figures


def test_detector_fit_recovers_the_curve_and_a_to_b():
    params, settle = model.fit_detector(detector_figures())
    assert params["det_c0_v"] == pytest.approx(0.76, abs=1e-4)
    assert params["det_gain"] == pytest.approx(0.8, rel=1e-3)
    assert params["det_knee_v"] == pytest.approx(0.14, rel=1e-3)
    assert params["det_a_to_b_v"] == pytest.approx(-0.4e-3, abs=1e-6)
    assert params["det_repeat_v"] < 1e-5
    assert params["det_droop_v_per_s"] == pytest.approx(200.0)
    assert settle["settle_low_v"] == pytest.approx(1e-3)


def test_detector_fit_keeps_the_sign_of_a_to_b():
    params, _ = model.fit_detector(detector_figures(a_to_b=0.7e-3))
    assert params["det_a_to_b_v"] == pytest.approx(0.7e-3, abs=1e-6)


def test_detector_run_missing_a_step_fails():
    figures = detector_figures()
    del figures["held_7"]
    with pytest.raises(SimulationError, match="held_7"):
        model.fit_detector(figures)


def test_detector_run_with_amplitudes_out_of_order_fails():
    figures = detector_figures()
    figures["amplitude_4"], figures["amplitude_6"] = figures["amplitude_6"], figures["amplitude_4"]
    with pytest.raises(SimulationError, match="amplitudes"):
        model.fit_detector(figures)


def comparator_figures(cm=0.85, offset=1.5e-3, kick_a=2e-7, kick_b=-3e-7, noise=1.6e-4):
    return {"cm_v": [cm], "offset_v": [offset], "offset_bound_v": [0.03], "noise_v": [noise],
            "kick_common_v_a": [3e-6], "kick_common_v_b": [5e-6], "kick_diff_v_a": [kick_a],
            "kick_diff_v_b": [kick_b]}


def test_comparator_offset_changes_sign_for_the_model():
    params = model.comparator_params(comparator_figures(),
                                     comparator_figures(cm=1.05, offset=-0.7e-3, kick_b=-5e-7))
    assert params["cmp_offset_low_v"] == pytest.approx(-1.5e-3)
    assert params["cmp_offset_high_v"] == pytest.approx(0.7e-3)
    assert params["cmp_cm_low_v"] == 0.85 and params["cmp_cm_high_v"] == 1.05
    assert params["cmp_kick_common_v"] == pytest.approx(4e-6)
    assert params["cmp_kick_diff_b_v"] == pytest.approx(-4e-7)


def test_comparator_noise_is_the_larger_of_the_two_ends_in_either_order():
    quiet, loud = comparator_figures(noise=1.2e-4), comparator_figures(cm=1.05, noise=2.1e-4)
    assert model.comparator_params(quiet, loud)["cmp_noise_v"] == pytest.approx(2.1e-4)
    assert model.comparator_params(loud, quiet)["cmp_noise_v"] == pytest.approx(2.1e-4)


def test_comparator_offset_at_the_bound_fails():
    with pytest.raises(SimulationError, match="high common mode"):
        model.comparator_params(comparator_figures(), comparator_figures(cm=1.05, offset=-29.9e-3))


def test_comparator_run_missing_its_noise_fails():
    figures = comparator_figures()
    del figures["noise_v"]
    with pytest.raises(SimulationError, match="noise_v"):
        model.comparator_params(comparator_figures(), figures)


def test_gain_sweep_file_missing_fails(tmp_path):
    with pytest.raises(SimulationError, match="gain_0.txt"):
        model.read_gain_sweep(tmp_path)


def test_gain_sweep_file_garbled_fails(tmp_path):
    for code in range(16):
        (tmp_path / f"gain_{code}.txt").write_text(" 1e9 0.1 1e9 0.2 1e9 0.3 1e9 0.4\n")
    (tmp_path / "gain_5.txt").write_text(" 1e9 0.1 1e9 nonsense 1e9 0.3 1e9 0.4\n")
    with pytest.raises(SimulationError, match="gain_5.txt"):
        model.read_gain_sweep(tmp_path)
