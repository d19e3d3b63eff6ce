import pytest

from rapidtune import blocks


def test_seeds_as_range_and_list():
    assert blocks.seeds("1-5") == [1, 2, 3, 4, 5]
    assert blocks.seeds("3,1") == [3, 1]
    with pytest.raises(ValueError):
        blocks.seeds("one")


def test_cell_includes_are_dropped_and_others_kept():
    deck = ("title\n.include circuits/strongarm.spice\n.include circuits/inductors.spice\n"
            ".include benches/board.spice\nxcmp a b c d vdd 0 strongarm\n")
    text = blocks.strip_cell_includes(deck)
    assert "strongarm.spice" not in text
    assert ".include circuits/inductors.spice" in text
    assert ".include benches/board.spice" in text
    assert "xcmp a b c d vdd 0 strongarm" in text


@pytest.mark.parametrize("order", [1, -1])
def test_table_gives_the_range_in_either_order(order):
    runs = [("tt, seed 1", {"cmp_offset_mv": [0.4, -1.2][::order], "cmp_noise_uv": [150.0]}),
            ("ss, seed 1", {"cmp_noise_uv": [140.0]})]
    held = blocks.rst_tables("strongarm_tb", runs)[0]
    assert "- -1.2 to 0.4" in held
    assert "- 150" in held
    assert "- not printed" in held


def test_detector_table_has_a_row_for_each_case():
    runs = [("tt, seed 1", {"det_level_v_small": [0.85], "det_level_v_large": [1.2],
                            "det_slope_mv_db_small": [7.5]})]
    held = blocks.rst_tables("peak_detector_tb", runs)[0]
    rows = held.split("   * - ")[2:]
    assert len(rows) == 2
    assert rows[0].split("\n     - ")[1:4] == ["small", "0.85", "not printed"]
    assert rows[1].split("\n     - ")[1:3] == ["large", "1.2"]


def test_unnamed_figure_is_kept_and_measure_echoes_dropped():
    tables = blocks.rst_tables("strongarm_tb", [("tt, seed 1", {"cmp_new_figure": [2.5],
                                                                "latched": [1.8]})])
    assert "strongarm_tb, other figures" in tables[-1]
    assert "- cmp_new_figure\n     - 2.5" in tables[-1]
    assert "latched" not in "".join(tables)


def write_sequence(folder, level, delta, edge, pre_at_edge, hold, slope=0.0):
    """compare rises from 0 to 1.8 V between edge and edge + 1 ns, so it crosses half
    its peak at edge + 0.5 ns, where pre_diff is pre_at_edge."""
    start = edge * 1e-9
    times = [start - 2e-9, start, start + 1e-9, start + 3e-9]
    compare = [0.0, 0.0, 1.8, 1.8]
    lines = [" time v(compare) pre_diff hold_diff"]
    for time, level_now in zip(times, compare):
        pre = pre_at_edge + slope * (time - start - 0.5e-9)
        lines.append(f" {time:.6e} {level_now:.6e} {pre:.9e} {hold:.9e}")
    (folder / f"seq_{level}_{delta}_{edge}.txt").write_text("\n".join(lines) + "\n")


def test_sequence_residual_and_error(tmp_path):
    # Settled: -8 mV at the preamplifier for +1 mV held, +8 mV for -1 mV, a gain of -8.
    # Early: 0.4 mV above the settled value for +1 mV, and still moving at 1 mV/ns.
    write_sequence(tmp_path, 0.8, 1, 200, -7.6e-3, 1e-3, slope=1e6)
    write_sequence(tmp_path, 0.8, 1, 400, -8e-3, 1e-3)
    write_sequence(tmp_path, 0.8, -1, 200, 8e-3, -1e-3)
    write_sequence(tmp_path, 0.8, -1, 400, 8e-3, -1e-3)
    figures = blocks.sequence_figures(tmp_path)
    assert figures["cmp_seq_residual_mv"] == pytest.approx([0.0, 0.4], abs=1e-9)
    assert figures["cmp_seq_error_mv"] == pytest.approx([0.0, -0.05], abs=1e-9)


def test_sequence_without_its_settled_run_fails(tmp_path):
    write_sequence(tmp_path, 0.8, 1, 200, -7.6e-3, 1e-3)
    write_sequence(tmp_path, 0.8, -1, 200, 8e-3, -1e-3)
    write_sequence(tmp_path, 0.8, -1, 400, 8e-3, -1e-3)
    with pytest.raises(blocks.SimulationError, match="incomplete"):
        blocks.sequence_figures(tmp_path)


def test_sequence_files_missing_or_garbled_fail(tmp_path):
    with pytest.raises(blocks.SimulationError, match="no sequence files"):
        blocks.sequence_figures(tmp_path)
    write_sequence(tmp_path, 0.8, 1, 200, -7.6e-3, 1e-3)
    path = tmp_path / "seq_0.8_1_200.txt"
    path.write_text(path.read_text().replace("1.800000e+00", "nan?", 1))
    with pytest.raises(blocks.SimulationError):
        blocks.sequence_figures(tmp_path)


def test_compare_that_never_rises_fails():
    columns = {"time": blocks.np.array([0.0, 1e-9, 2e-9]), "v(compare)": blocks.np.zeros(3),
               "pre_diff": blocks.np.zeros(3)}
    with pytest.raises(blocks.SimulationError, match="never rises"):
        blocks.at_edge(columns)


def test_unknown_corner_is_refused(capsys):
    with pytest.raises(SystemExit):
        blocks.main(["strongarm_tb", "--corners", "fastest"])
    assert "unknown corner" in capsys.readouterr().err


def test_missing_bench_fails(tmp_path):
    with pytest.raises(blocks.SimulationError, match="no bench"):
        blocks.run_bench("no_such_bench", tmp_path)
