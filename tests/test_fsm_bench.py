import pytest

from rapidtune import fsm_bench
from rapidtune.spice import SimulationError

BENCH_TEXT = """# fail: Q 3.0, best 2, offset 2 mV, start 7: code 7 against best 2, loss 0.614 dB, 15 cycles, loss
cases = 2112
worst_loss_db = 0.6140
worst_cycles = 67
failures = 1
fsm_tb.sv:250: $finish called at 954175000 (1ps)
"""

RESET_TEXT = """# 260.0 ns: done is x
samples = 1248
unknown_outputs = 1
"""


def test_bench_output_is_read():
    bench = fsm_bench.parse_bench(BENCH_TEXT)
    assert bench["failures"] == 1
    assert bench["cases"] == 2112
    assert bench["worst_cycles"] == 67
    assert bench["failing"][0].startswith("# fail: Q 3.0, best 2")


def test_reset_output_is_read():
    assert fsm_bench.parse_reset(RESET_TEXT) == {"unknown_outputs": 1, "samples": 1248}


@pytest.mark.parametrize("figure", ["failures", "cases", "worst_loss_db"])
def test_bench_without_a_figure_fails(figure):
    text = "\n".join(line for line in BENCH_TEXT.splitlines() if not line.startswith(figure))
    with pytest.raises(SimulationError, match=figure):
        fsm_bench.parse_bench(text)


def test_reset_without_its_figure_fails():
    with pytest.raises(SimulationError, match="unknown_outputs"):
        fsm_bench.parse_reset("samples = 1248\n")


def test_garbled_figure_fails():
    with pytest.raises(SimulationError, match="failures"):
        fsm_bench.parse_bench(BENCH_TEXT.replace("failures = 1", "failures = one"))
    with pytest.raises(SimulationError, match="unknown_outputs"):
        fsm_bench.parse_reset(RESET_TEXT.replace("unknown_outputs = 1", "unknown_outputs = x"))


def test_count_must_match_the_named_cases():
    with pytest.raises(SimulationError, match="names 1"):
        fsm_bench.parse_bench(BENCH_TEXT.replace("failures = 1", "failures = 0"))


def test_figure_printed_twice_fails():
    with pytest.raises(SimulationError, match="2 times"):
        fsm_bench.parse_reset(RESET_TEXT + "unknown_outputs = 0\n")


def test_bench_with_no_case_fails():
    with pytest.raises(SimulationError, match="no case"):
        fsm_bench.parse_bench("cases = 0\nworst_loss_db = 0\nworst_cycles = 0\nfailures = 0\n")


@pytest.mark.xfail(strict=True, reason="listed miss: at a loaded Q of 1.5 two steps of the far "
                   "flank gain less than a 2 mV error, so a search from 10 or more codes away "
                   "stops short (up to 0.84 dB); the bench's cases use Q 3 and 3.5")
def test_low_q_from_far_starts(tmp_path):
    assert fsm_bench.run_bench(tmp_path, ["+low_q"])["failures"] == 0
