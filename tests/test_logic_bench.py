"""Known-answer cases for the logic bench's result reading and its plant ratio."""

from pathlib import Path
from types import SimpleNamespace

import pytest

from benches import logic
from benches.logic import BenchError

CASES = Path(__file__).parent / "cases"
THREE = ["cold_start_480", "calibration_pins", "bist_faulty_coarse_step"]


def test_reset_result():
    text = "UNKNOWN outputs=3 edges=2000 states_seen=1\nSUMMARY checks=10 failures=1\n"
    assert logic.parse_reset(text) == (3, 1)


@pytest.mark.parametrize("text", [
    "SUMMARY checks=10 failures=0\n",
    "UNKNOWN outputs=0 edges=2000\n",
    "UNKNOWN outputs=0 edges=2000\nUNKNOWN outputs=0 edges=2000\nSUMMARY checks=10 failures=0\n",
    "UNKNOWN outputs=0 edges=0\nSUMMARY checks=10 failures=0\n",
    "UNKNOWN outputs=0 edges=2000\nSUMMARY checks=0 failures=0\n",
    "",
])
def test_reset_result_missing_or_empty_fails(text):
    with pytest.raises(BenchError):
        logic.parse_reset(text)


def test_cases_from_results_and_report():
    cases = logic.parse_cases(CASES / "logic_results.xml", CASES / "logic_report.jsonl", THREE)
    assert [(name, passed) for name, passed, _ in cases] == [
        ("cold_start_480", True), ("calibration_pins", False), ("bist_faulty_coarse_step", False)]
    assert cases[0][2]["ratio"] == 18


def test_case_that_passed_in_cocotb_but_failed_its_checks_is_a_failure():
    # bist_faulty_coarse_step has no failure element, yet its report says it failed
    cases = dict((name, passed) for name, passed, _ in
                 logic.parse_cases(CASES / "logic_results.xml", CASES / "logic_report.jsonl", THREE))
    assert cases["bist_faulty_coarse_step"] is False


def test_case_that_did_not_run_fails():
    with pytest.raises(BenchError, match="did not run"):
        logic.parse_cases(CASES / "logic_results.xml", CASES / "logic_report.jsonl", THREE + ["lol_frequency_step"])


@pytest.mark.parametrize("results, report", [
    ("empty.txt", "logic_report.jsonl"),
    ("logic_results_truncated.xml", "logic_report.jsonl"),
    ("no_such_results.xml", "logic_report.jsonl"),
    ("logic_results.xml", "logic_report_garbled.jsonl"),
    ("logic_results.xml", "no_such_report.jsonl"),
])
def test_missing_or_garbled_results_fail(results, report):
    with pytest.raises(BenchError):
        logic.parse_cases(CASES / results, CASES / report, THREE)


def straight(step_ps=120.0, fine=None):
    taps = [[step_ps * (k + 1) for k in range(16)]]
    return SimpleNamespace(band_taps_ps=taps, fine_ps=fine or [8.0 * code for code in range(32)])


def test_true_ratio_straight():
    # 120 ps taps over 8 ps codes
    assert logic.true_ratio(straight(), 0, 9, 0) == 15
    assert logic.true_ratio(straight(), 0, 9, 10) == 15
    assert logic.true_ratio(straight(step_ps=64.0), 0, 9, 10) == 8
    # a factor of 2 in the step doubles the ratio
    assert logic.true_ratio(straight(step_ps=128.0), 0, 9, 10) == 16


def test_true_ratio_follows_the_curved_fine_delay():
    # 8 ps steps to code 16, then 12 ps: from code 10, 120 ps is 6 codes at 8 and 6 at 12
    fine = [8.0 * code if code <= 16 else 128.0 + 12.0 * (code - 16) for code in range(32)]
    assert logic.true_ratio(straight(fine=fine), 0, 9, 10) == 12
    assert logic.true_ratio(straight(fine=fine), 0, 9, 0) == 15


def test_true_ratio_out_of_range():
    assert logic.true_ratio(straight(), 0, 0, 5) is None
    # from code 31 no higher code is left
    assert logic.true_ratio(straight(), 0, 9, 31) is None
