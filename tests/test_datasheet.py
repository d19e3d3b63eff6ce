import numpy as np
import pytest

from rapidtune import datasheet, rf
from rapidtune.spice import SimulationError

LEVELS_DBM = [-40, -30, -20, -15, -12, -10, -8, -5]


def bench_wave(available_dbm, amplifier, step=25e-12, stop=53.5e-9, start=29e-9):
    """rf_out of a matched amplifier behind 50 ohm, sampled like the compression bench,
    with a slightly uneven step."""
    count = int((stop - start) / step)
    time = start + np.arange(count + 1) * step
    time[1:-1] += 0.2 * step * np.sin(np.arange(1, count))
    emf = np.sqrt(0.4 * 10 ** (available_dbm / 10))
    return time, amplifier(emf / 2 * np.sin(2 * np.pi * datasheet.CARRIER_HZ * time))


def measured_p1db(amplifier, levels=LEVELS_DBM):
    output = [datasheet.carrier_power_dbm(*bench_wave(level, amplifier)) for level in levels]
    return datasheet.compression_point(levels, output)


# COMPRESSION
def test_cubic_amplifier_compresses_at_its_known_point():
    a1 = 3.5
    amplitude = 0.1                                     # -10 dBm available
    a3 = (1 - 10 ** (-1 / 20)) * 4 / 3 * a1 / amplitude ** 2
    p1db, gain = measured_p1db(lambda x: a1 * x - a3 * x ** 3)
    assert gain == pytest.approx(20 * np.log10(a1), abs=0.03)
    assert p1db == pytest.approx(-10.0, abs=0.1)


def test_tanh_amplifier_against_its_fundamental():
    a1, swing = 3.5, 0.6
    amplifier = lambda x: swing * np.tanh(a1 * x / swing)
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def drop_db(amplitude):
        fundamental = 2 * np.mean(amplifier(amplitude * np.sin(phase)) * np.sin(phase))
        return 20 * np.log10(a1 * amplitude / fundamental)

    low, high = 1e-3, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if drop_db(middle) < 1 else (low, middle)
    expected = 10 * np.log10(low ** 2 / 100 / 1e-3)
    assert -20 < expected < -5
    assert measured_p1db(amplifier)[0] == pytest.approx(expected, abs=0.15)


@pytest.mark.parametrize("order", [1, -1])
def test_compression_point_in_both_orders(order):
    levels = np.array([-30.0, -20.0, -10.0, -5.0])
    gain = np.array([12.0, 11.8, 11.2, 10.0])
    p1db, reference = datasheet.compression_point(levels[::order], (levels + gain)[::order])
    assert reference == 12.0
    assert p1db == pytest.approx(-10.0 + 5.0 * 0.2 / 1.2)


def test_compression_point_needs_a_compressed_level():
    levels = [-30.0, -20.0, -10.0]
    with pytest.raises(rf.MeasurementError, match="does not fall"):
        datasheet.compression_point(levels, [level + 10.0 for level in levels])
    with pytest.raises(rf.MeasurementError, match="repeated"):
        datasheet.compression_point([-30.0, -30.0, -10.0], [-20.0, -20.0, -5.0])


def test_carrier_power_needs_settled_whole_cycles():
    time, voltage = bench_wave(-20, lambda x: 3 * x, stop=35e-9)
    with pytest.raises(rf.MeasurementError, match="whole cycles"):
        datasheet.carrier_power_dbm(time, voltage)
    time, voltage = bench_wave(-20, lambda x: 3 * x, step=100e-12)
    with pytest.raises(rf.MeasurementError, match="too coarse"):
        datasheet.carrier_power_dbm(time, voltage)


def test_compression_read_out_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(SimulationError, match="no input level"):
        datasheet.read_compression(tmp_path, "Note: nothing here\n")
    log = "input_dbm = -40\ninput_dbm = -20\ninput_dbm = -10\n"
    with pytest.raises(SimulationError, match="no data file"):
        datasheet.read_compression(tmp_path, log)
    for level in (-40, -20, -10):
        time, voltage = bench_wave(level, lambda x: 3 * x)
        np.savetxt(tmp_path / f"compression_{level}.txt", np.column_stack([time, voltage]))
    (tmp_path / "compression_-20.txt").write_text(" 2.9e-08 1.0e-03\n 2.9025e-08 garbage\n")
    with pytest.raises(SimulationError, match="compression_-20.txt"):
        datasheet.read_compression(tmp_path, log)
    with pytest.raises(SimulationError, match="not a number"):
        datasheet.read_compression(tmp_path, "input_dbm = -4O\n")


# SWEEPS
S_KNOWN = np.array([[0.2 - 0.1j, 0.01j], [3.0 + 1.0j, -0.5 + 0.2j]])
NOISE_DENSITY = 6.2e-10


def write_sweep(folder, code, s21_scale=1.0, points=datasheet.BAND_POINTS):
    s = S_KNOWN.copy()
    s[1, 0] *= s21_scale
    runs = {"866": np.array([866e6]), "band": np.linspace(600e6, 1200e6, points)}
    for run, frequency in runs.items():
        forward = [(1 + s[0, 0]) / 2, s[1, 0] / 2]
        reverse = [s[0, 1] / 2, (1 + s[1, 1]) / 2]
        for direction, (v1, v2) in (("f", forward), ("r", reverse)):
            rows = [[f, v1.real, f, v1.imag, f, v2.real, f, v2.imag] for f in frequency]
            np.savetxt(folder / f"ds_{code}_{direction}{run}.txt", rows)
        np.savetxt(folder / f"ds_{code}_noise{run}.txt", [[f, NOISE_DENSITY] for f in frequency])


def test_sweep_gives_known_s_parameters_and_noise(tmp_path):
    write_sweep(tmp_path, 3)
    row = datasheet.code_curves(tmp_path, 3)
    assert row["s21_db"] == pytest.approx(20 * np.log10(abs(3.0 + 1.0j)))
    assert row["s11_db"] == pytest.approx(20 * np.log10(abs(0.2 - 0.1j)))
    assert row["s22_db"] == pytest.approx(20 * np.log10(abs(-0.5 + 0.2j)))
    assert row["nf_db"] == pytest.approx(float(rf.noise_figure_db(NOISE_DENSITY)))
    assert row["frequency"].size == datasheet.BAND_POINTS
    assert np.allclose(row["s21_band_db"], row["s21_db"])


@pytest.mark.parametrize("order", [1, -1])
def test_best_code_in_both_orders(order):
    gains = [9.0, 10.4, 10.9, 10.8, 8.0, 7.0][::order]
    rows = [{"code": code, "s21_db": gain} for code, gain in enumerate(gains)]
    assert datasheet.best_code(rows) == (2 if order == 1 else 3)
    assert rows[datasheet.best_code(rows)]["s21_db"] == 10.9


def test_best_code_of_a_read_sweep(tmp_path):
    for code in datasheet.CODES:
        write_sweep(tmp_path, code, s21_scale=1.0 - abs(code - 11) / 20)
    assert datasheet.read_sweeps(tmp_path)["best"]["code"] == 11


def test_sweep_fails_on_missing_garbled_or_short_files(tmp_path):
    with pytest.raises(SimulationError, match="no data file"):
        datasheet.code_curves(tmp_path, 0)
    write_sweep(tmp_path, 0)
    (tmp_path / "ds_0_noiseband.txt").write_text(" 6.0e8 6.2e-10\n 6.05e8 -1.#IND\n")
    with pytest.raises(SimulationError, match="ds_0_noiseband.txt"):
        datasheet.code_curves(tmp_path, 0)
    write_sweep(tmp_path, 0, points=101)
    with pytest.raises(SimulationError, match="121 points"):
        datasheet.code_curves(tmp_path, 0)


# COMMAND
def test_unknown_corner_fails(tmp_path):
    with pytest.raises(SimulationError, match="unknown corner"):
        datasheet.Point("slowest", tmp_path, True)


def test_unknown_part_is_refused():
    with pytest.raises(SystemExit):
        datasheet.main(["--only", "s21,iip3"])


def test_failed_bench_gives_an_error_and_no_plot(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(datasheet, "run_deck", lambda *args, **kwargs: "")
    plots = tmp_path / "plots"
    code = datasheet.main(["--only", "s21,p1db", "--schematic", "--dir", str(tmp_path / "run"),
                           "--plots", str(plots)])
    assert code == 1
    assert "sweep at tt" in capsys.readouterr().err
    assert not plots.exists()
