"""Known-answer cases for the path tables that the loop and swap benches preset from."""

import numpy as np
import pytest

from benches.characterize import PathTables

# steps of 8 ps up to code 16 and 16 ps above, taps 135 ps apart
UNEVEN = np.concatenate([8.0 * np.arange(17), 128.0 + 16.0 * np.arange(1, 16)])
TAPS = 135.0 * np.arange(16)


def tables(delays, fall_shift=0.0):
    return PathTables(1876.0, np.full(8, TAPS[15]), np.tile(TAPS, (8, 1)), np.zeros(8), 0, 9,
                      np.arange(32), 500.0 + delays, 500.0 + delays + fall_shift)


@pytest.mark.parametrize("fine, ratio", [(2, 15), (20, 8), (30, 8), (0, 16)])
def test_calibrated_ratio_follows_the_curve(fine, ratio):
    assert tables(UNEVEN).calibrated_ratio(5, fine) == ratio


def test_calibrated_ratio_on_a_straight_line():
    line = tables(9.0 * np.arange(32))
    assert {line.calibrated_ratio(5, fine) for fine in range(32)} == {15}


def test_mean_ratio_differs_from_calibration_on_a_curve():
    assert tables(UNEVEN).ratio(5) == 11


@pytest.mark.parametrize("shift", [12.0, -12.0])
def test_rise_fall_takes_magnitude(shift):
    assert tables(UNEVEN, shift).rise_fall_ps() == pytest.approx(12.0)


def test_swap_presets_pin_both_ends():
    from benches import swap

    # taps 150 ps apart and 9 ps fine steps: R = 17, tap 9 locks at code 22.2 and tap 10 at 5.6
    delays = 9.0 * np.arange(32)
    taps = 150.0 * np.arange(16)
    period = 500.0 + taps[9] + 200.0
    tables = PathTables(period, np.full(8, taps[15]), np.tile(taps, (8, 1)), np.zeros(8), 0, 0,
                        np.arange(32), 500.0 + delays, 500.0 + delays)
    locks = dict(tables.locks())
    assert set(locks) == {9, 10}
    assert locks[9] == pytest.approx(200.0 / 9.0)
    points = swap.presets(tables)
    assert tables.calibrated_ratio(9, locks[9]) == 17
    # up from 31 on the tap below the one whose lock plus R passes 31, down from 0 on the tap above
    assert points["top"] == (8, 31, 17)
    assert points["bottom"] == (11, 0, 17)
    assert points["lock"] == (9, 22, 17)


def test_loop_presets_below_the_lock_nearest_the_middle():
    from benches import loop

    # taps 150 ps apart and 9 ps fine steps: tap 9 locks at code 22.2 and tap 10 at 5.6
    delays = 9.0 * np.arange(32)
    taps = 150.0 * np.arange(16)
    tables = PathTables(500.0 + taps[9] + 200.0, np.full(8, taps[15]), np.tile(taps, (8, 1)), np.zeros(8), 0, 0,
                        np.arange(32), 500.0 + delays, 500.0 + delays)
    coarse, fine = loop.choose_lock(tables)
    assert coarse == 9
    assert fine == pytest.approx(200.0 / 9.0)


@pytest.mark.parametrize("shift, expected", [(0.0, (10, 5)), (40.0, (9, 17)), (-50.0, (10, 11))])
def test_step_presets_with_room_for_the_step(shift, expected):
    from benches import step

    # taps 150 ps apart and 9 ps fine steps. Unshifted, tap 9 locks at 22.2 and tap 10 at 5.6, which lies
    # nearer the middle of a step; 40 ps earlier they lock at 17.8 and 1.1. 50 ps later tap 9 locks at 27.8,
    # which leaves no room for the step, so tap 10 at 11.1 is taken.
    delays = 9.0 * np.arange(32)
    taps = 150.0 * np.arange(16)
    tables = PathTables(500.0 + taps[9] + 200.0 - shift, np.full(8, taps[15]), np.tile(taps, (8, 1)),
                        np.zeros(8), 0, 0, np.arange(32), 500.0 + delays, 500.0 + delays)
    coarse, _, preset = step.choose_lock(tables)
    assert (coarse, preset) == expected
