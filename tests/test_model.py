import math
from pathlib import Path

import pytest

from rapidtune import model_run
from rapidtune.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "tests/cases/model_params_tt.txt"


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def ideal():
    """The typical case with every detector and comparator error at zero."""
    values = read_params(TYPICAL)
    for name in ("det_a_to_b_v", "det_droop_v_per_s", "det_repeat_v", "cmp_offset_low_v",
                 "cmp_offset_high_v", "cmp_noise_v", "cmp_kick_common_v", "cmp_kick_diff_a_v",
                 "cmp_kick_diff_b_v"):
        values[name] = 0.0
    return values


def flat_bank(values, carrier_over_f0):
    """Every code on one resonance, with the carrier at carrier_over_f0 times it."""
    values.update(tank_c_bit0_f=0.0, tank_c_bit1_f=0.0, tank_c_bit2_f=0.0, tank_c_bit3_f=0.0,
                  tank_c_fixed_f=2.9e-12, tank_q0=3.0, tank_q_per_code=0.0,
                  s21_peak_db_per_code=0.0, input_q=0.0)
    f0 = 1.0 / (2.0 * math.pi * math.sqrt(values["tank_l_h"] * values["tank_c_fixed_f"]))
    values["carrier_hz"] = f0 * carrier_over_f0
    return values


def run(tmp_path, values, starts=None, seed=1):
    params = model_run.write_params(tmp_path / "params.txt", values)
    return model_run.run_model(params, tmp_path / "run", starts=starts, seed=seed)


def test_ideal_model_lands_on_the_best_code_from_every_start(tmp_path):
    rows = run(tmp_path, ideal())
    assert [row["start"] for row in rows] == list(range(16))
    for row in rows:
        assert row["code"] == row["best"] == 7
        assert row["loss_db"] == 0.0
        assert 0.9 < row["search_us"] <= 3.35


def test_gain_at_resonance_is_the_peak(tmp_path):
    rows = run(tmp_path, flat_bank(ideal(), 1.0), starts=[0, 15])
    for row in rows:
        assert row["s21_db"] == pytest.approx(11.2, abs=1e-3)
        assert row["loss_db"] == 0.0


def test_gain_falls_3_db_where_q_times_detuning_is_one(tmp_path):
    q = 3.0
    ratio = (1.0 / q + math.sqrt(1.0 / q ** 2 + 4.0)) / 2.0   # ratio - 1/ratio = 1/q
    rows = run(tmp_path, flat_bank(ideal(), ratio), starts=[3])
    assert rows[0]["s21_db"] == pytest.approx(11.2 - 10.0 * math.log10(2.0), abs=1e-3)


def test_large_positive_offset_keeps_the_start_code(tmp_path):
    # a_above_b always high: the sample on B never beats the best on A, and no swap follows.
    values = ideal()
    values["cmp_offset_low_v"] = values["cmp_offset_high_v"] = 1.0
    rows = run(tmp_path, values, starts=[0, 4, 15])
    assert [row["code"] for row in rows] == [0, 4, 15]
    assert rows[0]["loss_db"] > 1.0


def test_hold_b_above_hold_a_acts_as_a_negative_offset(tmp_path):
    shifted = ideal()
    shifted["det_a_to_b_v"] = 1.0
    offset = ideal()
    offset["cmp_offset_low_v"] = offset["cmp_offset_high_v"] = -1.0
    by_shift = run(tmp_path / "shift", shifted, starts=[0, 9])
    by_offset = run(tmp_path / "offset", offset, starts=[0, 9])
    assert [row["code"] for row in by_shift] == [row["code"] for row in by_offset]
    assert [row["code"] for row in by_shift] != [0, 9]


def test_offset_follows_the_common_mode(tmp_path):
    # The same two offsets, with the held levels (near 1 V) above the characterised
    # range in one run and below it in the other: +1 V keeps the start, -1 V does not.
    above = ideal()
    above.update(cmp_cm_low_v=0.0, cmp_cm_high_v=0.1, cmp_offset_low_v=-1.0, cmp_offset_high_v=1.0)
    below = dict(above, cmp_cm_low_v=2.0, cmp_cm_high_v=2.1)
    assert [row["code"] for row in run(tmp_path / "above", above, starts=[4])] == [4]
    assert [row["code"] for row in run(tmp_path / "below", below, starts=[4])] != [4]


def test_runs_repeat_with_one_seed(tmp_path):
    first = run(tmp_path / "first", read_params(TYPICAL), starts=[0, 15], seed=3)
    second = run(tmp_path / "second", read_params(TYPICAL), starts=[0, 15], seed=3)
    assert first == second


def test_short_acquisition_is_an_error(tmp_path):
    values = ideal()
    values["det_acquire_min_s"] = 100e-9
    with pytest.raises(SimulationError, match="det_acquire_min_s"):
        run(tmp_path, values, starts=[0])


def test_missing_parameter_fails(tmp_path):
    values = ideal()
    del values["det_droop_v_per_s"]
    with pytest.raises(SimulationError, match="det_droop_v_per_s"):
        run(tmp_path, values, starts=[0])


def test_garbled_line_fails(tmp_path):
    params = model_run.write_params(tmp_path / "params.txt", ideal())
    params.write_text(params.read_text() + "tank_q0 three\n")
    with pytest.raises(SimulationError, match="name value"):
        model_run.run_model(params, tmp_path / "run", starts=[0])


def test_missing_file_ends_the_simulation_with_an_error(tmp_path):
    image = model_run.compile_image(model_run.SOURCES, model_run.TOP, tmp_path / "model.vvp")
    with pytest.raises(SimulationError, match="exited with 1"):
        model_run.run_image(image, [f"+params={tmp_path / 'none.txt'}"])


def test_write_params_rejects_bad_values(tmp_path):
    with pytest.raises(ValueError):
        model_run.write_params(tmp_path / "bad.txt", {"tank_q0": float("nan")})
    with pytest.raises(ValueError):
        model_run.write_params(tmp_path / "bad.txt", {"tank q0": 3.0})


def test_parse_model_needs_every_figure():
    text = ("# start 0: final code 7, best code 7, search 2.125 us, tuned 1\n"
            "s21_db = 11.06\nloss_db = 0.0\nsearch_us = 2.125\nmodel_cases = 1\n")
    assert model_run.parse_model(text, [0])[0]["code"] == 7
    assert model_run.parse_model(text, [0])[0]["tuned"] == 1
    with pytest.raises(SimulationError, match="outside a start"):
        model_run.parse_model(text.replace(", tuned 1", ""), [0])
    with pytest.raises(SimulationError, match="search_us"):
        model_run.parse_model(text.replace("search_us = 2.125\n", ""), [0])
    with pytest.raises(SimulationError, match="not a number"):
        model_run.parse_model(text.replace("loss_db = 0.0", "loss_db = nan?"), [0])
    with pytest.raises(SimulationError, match="model_cases"):
        model_run.parse_model(text.replace("model_cases = 1\n", ""), [0])


def test_compile_ignores_a_temperature_in_temp(tmp_path, monkeypatch):
    # make exports TEMP=-40 from `make cal TEMP=-40`, which is no folder.
    monkeypatch.setenv("TEMP", "-40")
    monkeypatch.setenv("TMPDIR", "-40")
    monkeypatch.setenv("TMP", "-40")
    monkeypatch.chdir(tmp_path)
    rows = run(tmp_path, ideal(), starts=[0])
    assert rows[0]["code"] == 7
