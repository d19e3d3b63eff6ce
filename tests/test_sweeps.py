import numpy as np
import pytest

from rapidtune import calibration, carrier, crossings
from rapidtune.spice import SimulationError

SS_POINT = ("ss", "high", "low", -40.0, 1.7)
FF_POINT = ("ff", "low", "high", 85.0, 1.9)


def core_row(s21, nf=1.5, s11=-15.0, k=10.0):
    return {"s21_best_db": s21, "best_code": 7, "nf_db": nf, "s11_db": s11, "s22_db": -5.0, "k_min": k}


# CROSSINGS
def test_reduce_picks_the_largest_magnitude_in_both_orders():
    assert crossings.reduce([-3.0, 2.0], "maxabs", "x") == -3.0
    assert crossings.reduce([2.0, -3.0], "maxabs", "x") == -3.0
    assert crossings.reduce([0.2, 0.5], "max", "x") == 0.5
    assert crossings.reduce([0.5, 0.2], "max", "x") == 0.5
    assert crossings.reduce([1.4, 1.1], "min", "x") == 1.1
    assert crossings.reduce([1.1, 1.4], "min", "x") == 1.1


def test_reduce_refuses_a_missing_or_repeated_figure():
    with pytest.raises(SimulationError, match="no value for settle_us"):
        crossings.reduce([], "max", "settle_us")
    with pytest.raises(SimulationError, match="printed 2 times"):
        crossings.reduce([1.0, 1.0], "one", "s21_best_db")


def test_table_row_fails_on_a_figure_the_bench_did_not_print():
    with pytest.raises(SimulationError, match="no value for startup_ua"):
        crossings.table_row("bias", {"design_ma": [1.5], "settle_us": [0.3, 0.0], "core_ma": [1.5, 1.5]})


def test_core_summary_finds_the_low_and_high_points_in_both_orders():
    for order in ((SS_POINT, FF_POINT), (FF_POINT, SS_POINT)):
        rows = {point: core_row(10.8 if point == SS_POINT else 11.7) for point in order}
        summary = crossings.core_summary({"core": rows})
        assert summary["low"] == (10.8, SS_POINT)
        assert summary["high"] == (11.7, FF_POINT)
        assert summary["spread"] == pytest.approx(0.9)


def test_misses_flag_low_gain_high_gain_and_spread():
    rows = {SS_POINT: core_row(10.2), FF_POINT: core_row(12.3)}
    found = crossings.misses({"core": rows})
    assert any("10.2" in text and "ss_reshigh_caplow" in text for text in found)
    assert any("12.3" in text and "12 or less" in text for text in found)
    assert any("spread 2.10" in text for text in found)
    assert crossings.misses({"core": {SS_POINT: core_row(10.8), FF_POINT: core_row(11.7)}}) == []


def test_misses_flag_s11_nf_and_k_but_not_a_good_point():
    found = crossings.misses({"core": {SS_POINT: core_row(11.0, nf=3.6, s11=-8.5, k=0.9)}})
    assert len(found) == 3
    assert crossings.misses({"core": {SS_POINT: core_row(11.0, nf=3.4, s11=-9.5, k=1.1)}}) == []


def test_failed_points_are_skipped_by_the_checks():
    assert crossings.misses({"core": {SS_POINT: None, FF_POINT: core_row(11.0)}}) == []


# STRESS READ-OUT
def stress_columns():
    time = np.linspace(0, 1e-6, 2001)
    tank = 1.8 + 0.5 * np.sin(2 * np.pi * 866e6 * time)
    tank[10] = 5.0     # before the window, so it must not count
    return {"time": time, "xdut.tank": tank, "xdut.vcas": np.full_like(time, 1.2),
            "xdut.xcore.mid": np.full_like(time, 0.4), "vdd": np.full_like(time, 1.8),
            "xdut.det_reset": np.full_like(time, 0.3)}


M2_ONLY = {"m2": ("xdut.tank", "xdut.vcas", "xdut.xcore.mid", "0", "n")}
PFET_ONLY = {"supply": ("xdut.tank", "xdut.det_reset", "vdd", "vdd", "p")}


def test_terminal_stress_known_answer():
    stress = calibration.terminal_stress(stress_columns(), 0.5e-6, M2_ONLY)["m2"]
    assert stress["ds"] == pytest.approx(1.9, abs=0.01)
    assert stress["gd"] == pytest.approx(1.1, abs=0.01)
    assert stress["gs"] == pytest.approx(0.8, abs=1e-9)
    assert stress["gb"] == pytest.approx(1.2, abs=1e-9)
    assert stress["db"] == pytest.approx(2.3, abs=0.01)
    assert stress["db_forward"] == pytest.approx(-1.3, abs=0.01)
    assert stress["sb"] == pytest.approx(0.4, abs=1e-9)
    assert stress["sb_forward"] == pytest.approx(-0.4, abs=1e-9)


def test_pfet_junctions_are_reversed_from_the_bulk():
    stress = calibration.terminal_stress(stress_columns(), 0.5e-6, PFET_ONLY)["supply"]
    assert stress["db"] == pytest.approx(0.5, abs=0.01)
    assert stress["db_forward"] == pytest.approx(0.5, abs=0.01)
    assert stress["sb"] == pytest.approx(0.0, abs=1e-9)
    assert stress["gb"] == pytest.approx(1.5, abs=1e-9)


def test_terminal_stress_refuses_an_unknown_polarity():
    with pytest.raises(ValueError, match="polarity"):
        calibration.terminal_stress(stress_columns(), 0.5e-6,
                                    {"m2": ("xdut.tank", "xdut.vcas", "xdut.xcore.mid", "0", "x")})


def test_terminal_stress_reads_only_the_window():
    columns = stress_columns()
    assert calibration.terminal_stress(columns, 0.5e-6, M2_ONLY)["m2"]["db"] < 2.4
    assert calibration.terminal_stress(columns, 0.0, M2_ONLY)["m2"]["db"] == pytest.approx(5.0)


def test_terminal_stress_refuses_a_missing_node_or_a_short_window():
    columns = stress_columns()
    del columns["xdut.vcas"]
    with pytest.raises(SimulationError, match="no node xdut.vcas"):
        calibration.terminal_stress(columns, 0.5e-6, M2_ONLY)
    with pytest.raises(SimulationError, match="too few points"):
        calibration.terminal_stress(stress_columns(), 0.9999e-6, M2_ONLY)


def test_named_columns_are_read_by_name(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text(" time v(done) v(xdut.tank)\n 0 0 1.8\n 1e-9 1.8 2.1\n")
    columns = calibration.read_named_columns(path)
    assert list(columns) == ["time", "done", "xdut.tank"]
    assert columns["xdut.tank"][1] == 2.1


def test_named_columns_refuse_a_garbled_or_missing_file(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text(" time v(done)\n 0 0\n 1e-9 nan-ish\n")
    with pytest.raises(SimulationError):
        calibration.read_named_columns(path)
    path.write_text(" time v(done)\n 0 0 7\n")
    with pytest.raises(SimulationError, match="named columns"):
        calibration.read_named_columns(path)
    with pytest.raises(SimulationError, match="no data file"):
        calibration.read_named_columns(tmp_path / "none.txt")


# CARRIER
def pairs(**values):
    base = {"gs": 0.7, "gd": 1.1, "ds": 1.9, "gb": 1.0, "db": 2.3, "sb": 0.4,
            "db_forward": -1.3, "sb_forward": -0.4}
    return dict(base, **values)


def test_worst_pair_in_both_orders():
    assert carrier.worst_pair(pairs(gs=0.7, gd=1.9, ds=1.2, db=2.4)) == (1.9, "gd")
    assert carrier.worst_pair(pairs(gs=1.9, gd=0.7, ds=1.2, db=2.4)) == (1.9, "gs")
    assert carrier.worst_pair(pairs(gb=1.95, gs=0.2)) == (1.95, "gb")
    junctions = calibration.JUNCTION_PAIRS
    assert carrier.worst_pair(pairs(db=2.4, sb=0.3), junctions) == (2.4, "db")
    assert carrier.worst_pair(pairs(db=0.3, sb=2.4), junctions) == (2.4, "sb")


def test_carrier_misses_name_each_limit():
    run = carrier.Run("tt", -25, 0)
    good = pairs()
    result = {"loss_db": 0.1, "search_us": 3.0, "s21_db": 11.0, "power_mw": 3.8, "tuned": 1,
              "stress": {"m2": good}}
    assert carrier.misses(run, result) == []
    bad = dict(result, loss_db=0.6, search_us=4.2, s21_db=9.9, power_mw=6.1, tuned=0,
               stress={"m2": dict(good, ds=2.05), "bank_s3": pairs(sb=5.2),
                       "bank_s0": pairs(db_forward=0.35), "det_supply": pairs(db_forward=0.15),
                       "bank_s1": pairs(db_forward=0.25)})
    found = carrier.misses(run, bad)
    assert len(found) == 9
    assert "det_supply db 0.15 V forward" in found
    assert "m2 ds 2.05 V" in found
    assert "tuned low" in found
    assert "bank_s3 sb 5.20 V reverse" in found
    assert "bank_s0 db 0.35 V forward" in found


def test_drain_bulk_alone_is_not_a_miss():
    run = carrier.Run("ff", -20, 15)
    result = {"loss_db": 0.1, "search_us": 3.0, "s21_db": 11.0, "power_mw": 9.0, "tuned": 1,
              "stress": {"m2": pairs(db=2.4)}}
    assert carrier.misses(run, result) == []


def test_runs_parse_and_refuse_garbage():
    runs = carrier.parse_runs("tt:-25:0,ss:-30:15:3")
    assert [(run.corner, run.carrier_dbm, run.start, run.seed) for run in runs] == [
        ("tt", -25.0, 0, None), ("ss", -30.0, 15, 3)]
    assert runs[1].temp == -40.0 and runs[1].vdd == 1.7
    for text in ("tt:-25", "xx:-25:0", "tt:-25:16", "tt:loud:0"):
        with pytest.raises(ValueError):
            carrier.parse_runs(text)


def test_full_sweep_covers_levels_corners_and_seeds():
    runs = carrier.full_sweep()
    assert len(runs) == 3 * 5 * 2 + 2 * 2 * 5 * 2
    assert len({run.label for run in runs}) == len(runs)
    seeded = [run for run in runs if run.seed is not None]
    assert {run.corner for run in seeded} == {"ss", "ff"}
    assert {run.carrier_dbm for run in seeded} == {-35.0, -15.0}
    assert {run.carrier_dbm for run in runs if run.seed is None} == {-35.0, -30.0, -25.0, -20.0, -15.0}
