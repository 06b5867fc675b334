"""Known-answer cases for the measurement code of the model's tables."""

import numpy as np
import pytest

from burtap.measure import MeasureError
from model import characterize


def test_offset_is_the_middle_of_the_turn():
    skews = np.array([-20.0, -10.0, -4.0, -3.5, -3.0, 5.0])
    early = np.array([True, True, True, True, False, False])
    offset, metastable, bracket = characterize.offset_from(skews, early)
    assert offset == pytest.approx(-3.25)
    assert (metastable, bracket) == (0.0, pytest.approx(0.5))


def test_offset_reads_skews_in_any_order():
    skews = np.array([5.0, -3.0, -20.0, -3.5])
    early = np.array([False, False, True, True])
    assert characterize.offset_from(skews, early)[0] == pytest.approx(-3.25)


def test_a_swapped_sense_fails():
    skews = np.array([-10.0, -5.0, 5.0, 10.0])
    with pytest.raises(MeasureError):
        characterize.offset_from(skews, np.array([False, False, True, True]))


def test_a_stray_reading_far_from_the_turn_is_left_out():
    skews = np.arange(-60.0, 40.1, 4.0)
    early = skews < -10.0
    early[0] = False
    offset, metastable, _ = characterize.offset_from(skews, early)
    assert offset == pytest.approx(-10.0)
    assert metastable == 0.0


def test_mixed_decisions_give_the_window():
    skews = np.arange(-3.0, 3.1, 0.5)
    early = skews < -1.0
    early[np.flatnonzero(skews == 0.5)] = True
    offset, metastable, _ = characterize.offset_from(skews, early)
    # early up to -1.5 ps and again at 0.5 ps, late from -1 ps: the turn fits best at -1.25 ps
    assert metastable == pytest.approx(1.5)
    assert offset == pytest.approx(-1.25)


@pytest.mark.parametrize("early", [np.ones(5, dtype=bool), np.zeros(5, dtype=bool)])
def test_no_turn_fails(early):
    with pytest.raises(MeasureError):
        characterize.offset_from(np.arange(5.0), early)


def square(time, rises, period, vdd=1.2, edge=20.0):
    """A clock with rising edges at rises and falling edges half a period later."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - period / 2) / edge + 0.5, 0, 1)
    return vdd * wave


def test_tap_times_follow_the_wavefront_past_a_period():
    period = 1000.0
    time = np.arange(0.0, 6000.0, 1.0)
    launches = np.array([500.0, 1500.0, 2500.0, 3500.0])
    waves = {"rx_clk": square(time, launches, period)}
    spacing = 90.0
    for k in range(1, 17):
        waves[f"tap{k}"] = square(time, launches + k * spacing, period)
    taps = characterize.tap_times(time, waves, 1.2, 1000.0)
    # TAP12 and later lie past the next RX_CLK edge and still belong to this wavefront
    assert taps == pytest.approx(spacing * np.arange(1, 17), abs=0.5)


def test_tap_times_without_an_edge_fail():
    time = np.arange(0.0, 3000.0, 1.0)
    waves = {"rx_clk": square(time, [500.0], 1000.0)}
    waves.update({f"tap{k}": np.zeros_like(time) for k in range(1, 17)})
    with pytest.raises(MeasureError):
        characterize.tap_times(time, waves, 1.2, 0.0)


def test_lock_codes_pick_the_last_early_tap():
    taps = np.array([[100.0 * (k + 1) + band for k in range(16)] for band in range(8)])
    fine = np.arange(32) * 10.0
    period = 1150.0
    # 16 tau = 1600 to 1615 ps: band nearest 1.15T = 1322 ps... all bands lie near 1.4T, band 0 nearest
    band, coarse, code = characterize.lock_codes(taps, 300.0, fine, period)
    assert band == 0
    # tap 8 (coarse 7) sits at 800 + 300 = 1100 ps, 50 ps short of T, so code 5
    assert (coarse, code) == (7, 5)
