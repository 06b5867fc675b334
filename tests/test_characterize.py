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
