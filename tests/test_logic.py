# =============================================================================
# test_logic.py   output parsing of the logic bench and reset test
# =============================================================================
from pathlib import Path

import pytest

from pon_trim.logic_bench import LogicError, bench_result, reset_result

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# Self-checking bench
# -----------------------------------------------------------------------------
def test_bench_passing():
    failures, lines = bench_result(case("logic_bench_pass.txt"))
    assert failures == 0
    assert len(lines) == 25
    assert lines[0].startswith("case reset_state")


def test_bench_with_decisions_in_the_next_bit():
    failures, lines = bench_result(case("logic_bench_next_bit.txt"))
    assert failures == 8
    failing = [line.split()[1] for line in lines if " fail" in line]
    assert "one_bit_per_cycle" in failing and "dc_-0.5_lsb" in failing
    assert "dc_+256.5_lsb" not in failing


@pytest.mark.parametrize("name", ["logic_bench_count_mismatch.txt", "logic_bench_truncated.txt"])
def test_bench_bad_output_fails(name):
    with pytest.raises(LogicError):
        bench_result(case(name))


def test_bench_empty_output_fails():
    with pytest.raises(LogicError):
        bench_result("")


def test_bench_repeated_case_fails():
    text = case("logic_bench_pass.txt")
    with pytest.raises(LogicError):
        bench_result(text.replace("case tracking_15_to_4", "case reset_state  "))


# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------
def test_reset_passing():
    assert reset_result(case("reset_test_pass.txt")) == 0


def test_reset_with_an_unreset_register():
    assert reset_result(case("reset_test_data_unreset.txt")) == 10


@pytest.mark.parametrize("name", ["reset_test_missing_output.txt", "reset_test_garbled.txt"])
def test_reset_bad_output_fails(name):
    with pytest.raises(LogicError):
        reset_result(case(name))


def test_reset_empty_output_fails():
    with pytest.raises(LogicError):
        reset_result("")
