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
    runs = [("tt, seed 1", {"offset_mv": [0.4, -1.2][::order], "slope": [9.0]}),
            ("ss, seed 1", {"slope": [8.5]})]
    table = blocks.rst_table("strongarm_tb", runs)
    assert "- -1.2 to 0.4" in table
    assert "- 9" in table
    assert "- not printed" in table


def test_unknown_corner_is_refused(capsys):
    with pytest.raises(SystemExit):
        blocks.main(["strongarm_tb", "--corners", "fastest"])
    assert "unknown corner" in capsys.readouterr().err


def test_missing_bench_fails(tmp_path):
    with pytest.raises(blocks.SimulationError, match="no bench"):
        blocks.run_bench("no_such_bench", tmp_path)
