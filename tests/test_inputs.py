import pytest

from rapidtune import calibration, corners
from rapidtune.spice import SimulationError, kit_root


def test_unknown_corner_fails_clearly():
    with pytest.raises(SimulationError, match="unknown corner"):
        corners.header("slowest", 27, 1.8)


def test_missing_kit_fails_clearly(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError, match="no sky130A kit"):
        kit_root()


def test_calibration_refuses_unknown_corner(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert calibration.main(["--corner", "slowest", "--dir", str(tmp_path)]) == 1
    assert "unknown corner" in capsys.readouterr().err


def test_calibration_refuses_start_code_out_of_range():
    with pytest.raises(SystemExit):
        calibration.main(["--start", "16"])


def test_deck_without_the_named_parameter_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param other=1\n.end\n")
    with pytest.raises(SimulationError, match="no place for start_code"):
        corners.compose(deck, tmp_path / "h.spice", tmp_path / "n.spice",
                        params={"start_code": 0})
