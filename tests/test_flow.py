import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import pytest

from rapidtune import flow
from rapidtune.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def read_case(name):
    return (CASES / name).read_text()


# SLACK LOGS

def test_slow_corner_log_keeps_its_negative_setup_slack():
    assert flow.parse_slacks(read_case("flow_sta_slow.log")) == ("slow", -1.25, 0.84)


def test_fast_corner_log_keeps_its_negative_hold_slack():
    assert flow.parse_slacks(read_case("flow_sta_fast.log")) == ("fast", 13.88, -0.03)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(order):
    logs = {"slow": "flow_sta_slow.log", "fast": "flow_sta_fast.log"}
    per_corner = {}
    for corner in order:
        name, setup, hold = flow.parse_slacks(read_case(logs[corner]))
        per_corner[name] = (setup, hold)
    assert flow.worst_slacks(per_corner) == (-1.25, -0.03)


def test_setup_and_hold_worst_come_from_different_corners():
    assert flow.worst_slacks({"slow": (2.0, 0.5), "fast": (3.0, 0.1)}) == (2.0, 0.1)
    assert flow.worst_slacks({"fast": (3.0, 0.1), "slow": (2.0, 0.5)}) == (2.0, 0.1)


def test_no_corner_timed_fails():
    with pytest.raises(FlowError, match="no corner"):
        flow.worst_slacks({})


def test_slack_that_is_no_number_fails():
    with pytest.raises(FlowError, match="not a number: 'INF'"):
        flow.parse_slacks(read_case("flow_sta_garbled.log"))


def test_log_cut_before_hold_fails():
    with pytest.raises(FlowError, match="no 'worst slack min' line"):
        flow.parse_slacks(read_case("flow_sta_cut.log"))


def test_log_without_corner_fails():
    with pytest.raises(FlowError, match="one 'corner' line"):
        flow.parse_slacks("worst slack max 1.0\nworst slack min 0.2\n")


def test_slack_printed_twice_fails():
    text = read_case("flow_sta_fast.log") + "worst slack max 9.0\n"
    with pytest.raises(FlowError, match="printed twice"):
        flow.parse_slacks(text)


# ROUTING CHECKS

def test_check_log_gives_both_counts():
    assert flow.parse_counts(read_case("flow_checks.log")) == (2, 1)


def test_drc_report_lists_its_violations():
    assert flow.count_drc_markers(read_case("flow_drc.rpt")) == 2
    assert flow.count_drc_markers("") == 0


def test_check_log_without_antenna_count_fails():
    text = read_case("flow_checks.log").replace("antenna_violations 1", "")
    with pytest.raises(FlowError, match="no 'antenna_violations' line"):
        flow.parse_counts(text)


def test_garbled_count_fails():
    text = read_case("flow_checks.log").replace("drc_violations 2", "drc_violations two")
    with pytest.raises(FlowError, match="not a count"):
        flow.parse_counts(text)


def test_empty_check_log_fails():
    with pytest.raises(FlowError):
        flow.parse_counts("")


# FLOW CONFIGURATION

def test_corner_libraries_are_read_from_make():
    values = flow.parse_make_print(read_case("flow_print.log"),
                                   ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    assert values["CORNERS"] == ["slow", "fast"]
    assert values["FAST_LIB_FILES"] == ["/pdk/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"]


def test_missing_corner_library_fails():
    with pytest.raises(FlowError, match="no TYPICAL_LIB_FILES"):
        flow.parse_make_print(read_case("flow_print.log"), ["CORNERS", "TYPICAL_LIB_FILES"])


def test_missing_final_layout_fails(tmp_path):
    with pytest.raises(FlowError, match="6_final.odb"):
        flow.final_files(tmp_path)


def test_missing_flow_home_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError, match="FLOW_HOME"):
        flow.flow_home()


def test_flow_without_final_layout_exits_non_zero(tmp_path, capsys):
    assert flow.main(["--dir", str(tmp_path), "--no-run"]) == 1
    captured = capsys.readouterr()
    assert "error" in captured.err
    assert "setup_slack_ns" not in captured.out
