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


def test_flat_and_hierarchical_cores_are_told_apart(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt lna_core a b\nX1 a xbank_n0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends\n")
    nested = tmp_path / "nested.spice"
    nested.write_text(".subckt cap_bank t\n.ends\n.subckt lna_core a b\nxbank a cap_bank\n.ends\n")
    listed = tmp_path / "listed.spice"
    listed.write_text(f".include {nested}\n")
    assert calibration.bank_is_hierarchical(flat) is False
    assert calibration.bank_is_hierarchical(nested) is True
    assert calibration.bank_is_hierarchical(listed) is True


def test_netlist_without_the_core_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt strongarm a b\n.ends\n")
    with pytest.raises(SimulationError, match="defines no lna_core"):
        calibration.bank_is_hierarchical(other)
