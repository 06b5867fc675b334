"""Codes, lock flag and plot title of the loop bench."""

import numpy as np
import pytest

from benches import loop
from burtap import logiclog, measure
from burtap.logiclog import COLUMNS, LogicLog
from model_cases import straight_tables

# 16 tau is 1.109T on band 3 and 1.194T on band 4 at 533 MHz, with taps tau apart and 8 ps fine steps
TAPS = np.array([[tau * (k + 1) for k in range(16)] for tau in range(100, 180, 10)], dtype=float)
FINE = 8.0 * np.arange(32)
PERIOD = 1e6 / 533.0


@pytest.mark.parametrize("lock, expected", [(12.4, (12, 20, "up")), (22.0, (22, 30, "up")),
                                            (22.6, (23, 15, "down")), (30.4, (30, 22, "down")),
                                            (1.0, (1, 9, "up"))])
def test_step_codes_go_up_where_they_fit(lock, expected):
    assert loop.step_codes(lock) == expected


@pytest.mark.parametrize("lock", [0.4, 30.6, -2.0, 40.0])
def test_step_codes_need_a_neighbour_to_dither_with(lock):
    with pytest.raises(measure.MeasureError):
        loop.step_codes(lock)


@pytest.mark.parametrize("offset, coarse, lock", [(0.0, 9, 22.02), (0.0, 10, 5.77), (8.0, 9, 23.02)])
def test_lock_code_on_the_latency_tap(offset, coarse, lock):
    # band 3 at 533 MHz with taps 130 ps apart, 8 ps fine steps and a 400 ps fixed path
    assert loop.lock_code(straight_tables(offset=offset), 3, coarse) == pytest.approx(lock, abs=0.01)


@pytest.mark.parametrize("coarse", [8, 11])
def test_lock_code_outside_the_fine_range_fails(coarse):
    with pytest.raises(measure.MeasureError):
        loop.lock_code(straight_tables(), 3, coarse)


@pytest.mark.parametrize("fixed, expected", [(400.0, (3, 10, 6)), (350.0, (3, 10, 12)), (450.0, (3, 9, 16))])
def test_latency_run_on_the_tap_locking_nearest_the_middle(fixed, expected):
    # With a 400 ps fixed path tap 10 locks at code 22.0 and tap 11 at 5.8, nearer the middle at 11.5; 50 ps
    # less moves them to 28.3 and 12.0, and 50 ps more puts tap 11 below code 0 and tap 10 at 15.8.
    assert loop.central_codes(TAPS, fixed, FINE, PERIOD, 0.0) == expected


@pytest.mark.parametrize("fixed, previous, expected", [
    (350.0, (3, 9), (3, 9, 23)),     # tap 9 locks at 28.3, with room for a step down
    (400.0, (3, 9), (3, 9, 22)),     # 22.0, room for a step up
    (300.0, (3, 11), (3, 11, 2)),    # 2.0, room for a step up
    (300.0, (3, 9), (3, 10, 18)),    # 34.5, past the fine range
    (450.0, (3, 10), (3, 9, 16)),    # -0.5, below it
    (350.0, (4, 9), (3, 10, 12)),    # another band
])
def test_latency_run_keeps_its_tap_while_a_step_fits(fixed, previous, expected):
    assert loop.central_codes(TAPS, fixed, FINE, PERIOD, 0.0, previous) == expected


def test_ratio_from_the_neighbouring_tap():
    # a 130 ps coarse step over 8 ps and over 5 ps fine steps, found downward near the top and upward below
    assert loop.calibrated_ratio(straight_tables(), 3, 9, 22) == 16
    assert loop.calibrated_ratio(straight_tables(), 3, 10, 5) == 16
    assert loop.calibrated_ratio(straight_tables(step=5.0), 3, 10, 5) == 26
    assert loop.calibrated_ratio(straight_tables(step=5.0), 3, 10, 29) == 26


def lock_log(lock):
    cycles = {name: np.zeros(len(lock), dtype=int) for name in COLUMNS}
    cycles["cycle"] = np.arange(len(lock))
    cycles["time_ps"] = 7504.0 * (np.arange(len(lock)) + 1)
    cycles["lock"] = np.array(lock)
    return LogicLog(cycles, [])


@pytest.mark.parametrize("lock, recovered, expected", [
    ([0, 0, 0, 0, 1, 1, 1], 20000.0, 1),
    ([0, 0, 0, 0, 1, 1, 1], 40000.0, 0),     # rose before the recovery ended
    ([0, 0, 0, 0, 1, 0, 1], 20000.0, 0),     # dropped once
    ([0, 0, 0, 0, 1, 1, 0], 20000.0, 0),     # dropped at the end
    ([0, 0, 0, 0, 0, 0, 0], 20000.0, 0),
])
def test_lock_must_rise_after_the_recovery_and_hold(lock, recovered, expected):
    assert loop.held_lock(lock_log(lock), recovered) == expected


def test_recovered_at_counts_from_the_first_edge_after_the_take():
    paired = 1000.0 * np.arange(20)
    assert loop.recovered_at(paired, 4500.0, 1) == 5000.0
    assert loop.recovered_at(paired, 4500.0, 7) == 11000.0
