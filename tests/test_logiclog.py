"""Known-answer cases for burtap.logiclog."""

from pathlib import Path

import numpy as np
import pytest

from burtap import logiclog
from burtap.measure import MeasureError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def swap_log():
    return logiclog.read(CASES / "logic_swap.txt")


def test_columns_and_types(swap_log):
    assert list(swap_log.column("cycle")) == list(range(9))
    assert swap_log.column("fine")[4] == 31
    assert swap_log.column("coarse")[5] == 5
    assert swap_log.column("pinned").dtype.kind == "i"


def test_event_times(swap_log):
    assert swap_log.event_time("preset") == 22500.0
    assert swap_log.event_time("reselect") == 45000.0
    assert swap_log.event_time("step") == 67500.0
    assert swap_log.events[2] == (8, "step", ["8", "down"])


def test_missing_event_fails(swap_log):
    with pytest.raises(MeasureError):
        swap_log.event_time("step", occurrence=1)
    with pytest.raises(MeasureError):
        swap_log.event_time("calibrate")


def test_position_ignores_swap(swap_log):
    times, position = swap_log.position(24)
    # tap 4 at 31 and tap 5 at 7 are the same point with R = 24
    assert position[4] == 4 * 24 + 31 == position[5]
    assert position[6] == 5 * 24 + 6
    assert times[6] == 52500.0


def test_position_with_wrong_ratio_moves_at_swap(swap_log):
    _, position = swap_log.position(12)
    assert position[5] - position[4] == -12


def test_position_rejects_zero_ratio(swap_log):
    with pytest.raises(MeasureError):
        swap_log.position(0)


def test_dither_start_from_below():
    times = np.arange(8) * 100.0
    position = np.array([10, 11, 12, 12, 13, 12, 13, 12])
    # the climb ends with the change at index 4, the first reversal follows it
    assert logiclog.dither_start(times, position, 0.0) == 400.0


def test_dither_start_from_above():
    times = np.arange(8) * 100.0
    position = np.array([20, 19, 18, 17, 17, 18, 17, 18])
    assert logiclog.dither_start(times, position, 0.0) == 300.0


def test_dither_start_counts_after_only():
    times = np.arange(10) * 100.0
    position = np.array([5, 6, 5, 5, 6, 7, 8, 7, 8, 7])
    assert logiclog.dither_start(times, position, 0.0) == 100.0
    assert logiclog.dither_start(times, position, 350.0) == 600.0


def test_dither_start_without_reversal_fails():
    times = np.arange(6) * 100.0
    with pytest.raises(MeasureError):
        logiclog.dither_start(times, np.array([1, 2, 3, 4, 5, 6]), 0.0)
    with pytest.raises(MeasureError):
        logiclog.dither_start(times, np.full(6, 3), 0.0)


@pytest.mark.parametrize("name", ["logic_short_row.txt", "logic_token.txt", "logic_skipped_cycle.txt",
                                  "logic_event_short.txt", "empty.txt", "no_such_log.txt"])
def test_garbled_log_fails(name):
    with pytest.raises(MeasureError):
        logiclog.read(CASES / name)


def test_start_event():
    log = logiclog.read(CASES / "logic_start.txt")
    assert log.events == [(2, "start", [])]
    assert log.event_time("start") == 22500.0
    assert log.column("coarse")[4] == 6
    with pytest.raises(MeasureError):
        log.event_time("preset")


def test_preset_taken_where_ratio_valid_rises():
    log = logiclog.read(CASES / "cosim_early_edges" / "logic.log")
    assert logiclog.preset_taken(log) == 1
    assert log.column("time_ps")[1] == 12530.0


def preset_log(ratio_valid, events):
    lines = len(ratio_valid)
    cycles = {name: np.zeros(lines, dtype=int) for name in logiclog.COLUMNS}
    cycles["cycle"] = np.arange(lines)
    cycles["time_ps"] = 7504.0 * (np.arange(lines) + 1)
    cycles["ratio_valid"] = np.array(ratio_valid)
    return logiclog.LogicLog(cycles, events)


def test_preset_taken_through_the_register_block():
    log = preset_log([0] * 11 + [1] * 3, [(4, "preset", ["3", "9", "20", "16"])])
    assert logiclog.preset_taken(log) == 10


@pytest.mark.parametrize("ratio_valid, events", [
    ([0, 0, 1, 1], []),                                                          # no preset
    ([0, 0, 0, 0], [(0, "preset", ["3", "9", "20", "16"])]),                     # never taken
    ([1, 1, 1, 1], [(0, "preset", ["3", "9", "20", "16"])]),                     # taken before the log
    ([0, 0, 1, 1], [(0, "preset", ["3", "9", "20", "0"])]),                      # no ratio
    ([0, 0, 1, 1], [(0, "preset", ["3", "9"])]),                                 # short event
    ([0, 1, 0, 1], [(2, "preset", ["3", "9", "20", "16"])]),                     # valid before the preset
])
def test_preset_taken_fails_where_the_log_does_not_show_it(ratio_valid, events):
    with pytest.raises(MeasureError):
        logiclog.preset_taken(preset_log(ratio_valid, events))
