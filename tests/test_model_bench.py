"""Known-answer cases for the model bench's search window and lock point."""

import pytest

from benches import model as bench_model
from model.controller import Config
from model.plant import Plant
from model_cases import straight_tables


def test_chosen_bands_cover_the_threshold_tolerance():
    # at 533 MHz band 3 is 1.109T and band 2 1.023T; a threshold of 1.03T within 0.01T may stop at either
    near = Plant(straight_tables(threshold=1.03), 533.0)
    assert bench_model.chosen_bands(near) == [2, 3]
    assert bench_model.chosen_bands(Plant(straight_tables(), 533.0)) == [3]


def test_search_margin_finds_the_worst_tap():
    tables = straight_tables()
    config = Config(search_low=6, search_high=12)
    margin, frequency, band, coarse = bench_model.search_margin(tables, [533.0], config)
    period = 1e6 / 533.0
    # band 3: P(k) = 130 (k + 1) + 400, from 1310 ps at k = 6 (0.148T inside) to 2090 ps at k = 12
    expected = min(1310.0 / period - 0.55, 1.45 - 2090.0 / period)
    assert margin == pytest.approx(expected)
    assert (band, coarse) == (3, 6)


def test_search_margin_goes_negative_past_three_halves():
    tables = straight_tables(fixed=900.0)
    margin, _, _, coarse = bench_model.search_margin(tables, [600.0], Config(search_low=6, search_high=12))
    assert margin < 0
    assert coarse == 12


def test_lock_point_matches_the_start_up():
    from model import loop

    tables = straight_tables(step=10.0, latency=5)
    plant = Plant(tables, 533.0)
    coarse, fine, ratio, path = bench_model.lock_point(plant, 3, Config())
    run = loop.lock_from_reset(tables, 533.0)
    assert (run.coarse, run.ratio, path) == (coarse, ratio, run.calibration)
    assert abs(run.fine - fine) <= 1
