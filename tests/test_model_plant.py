"""Known-answer cases for the sampled plant."""

import pytest

from model.plant import Plant, from_gray
from model_cases import straight_tables

GRAY = [code ^ (code >> 1) for code in range(16)]


def test_path_is_tap_fixed_and_fine():
    plant = Plant(straight_tables(), 533.0)
    # TAP(k+1) of band 2 is 120 (k+1) ps
    assert plant.path_ps(2, 9, 5) == pytest.approx(1200.0 + 400.0 + 40.0)
    assert plant.path_ps(2, 9, 5) < plant.path_ps(2, 10, 5) < plant.path_ps(3, 10, 5)


def test_gray_decoding():
    assert [from_gray(code) for code in GRAY] == list(range(16))


@pytest.mark.parametrize("band, long", [(0, False), (1, False), (2, False), (3, True), (4, True), (7, True)])
def test_line_long_at_threshold(band, long):
    # at 500 MHz, D = 1600, 1760, 1920, 2080 ps: 0.8, 0.88, 0.96 and 1.04 T; threshold 1.0T
    plant = Plant(straight_tables(threshold=1.0), 500.0)
    assert plant.line_long(band) == long


def test_line_long_not_past_its_alias():
    # band 7 is 2720 ps, 1.7T at 625 MHz
    plant = Plant(straight_tables(), 625.0)
    assert not plant.line_long(7)
    assert plant.line_long(5)


def early_at(error, offset):
    tables = straight_tables(offset=offset)
    plant = Plant(tables, 533.0)
    # the shift puts band 0, coarse 9, fine 0 at error
    plant.shift_ps(error - (plant.path_ps(0, 9, 0) - plant.period_ps))
    plant.preset(0, 9, 0)
    return plant.reference_cycle(0, 0, 0, 0), plant.phase_error_ps


@pytest.mark.parametrize("error, offset, early", [(-10.0, 0.0, True), (10.0, 0.0, False), (3.0, 5.0, True),
                                                  (7.0, 5.0, False), (-3.0, -5.0, False), (-7.0, -5.0, True)])
def test_early_against_offset(error, offset, early):
    decision, seen = early_at(error, offset)
    assert decision is early
    assert seen == pytest.approx(error)


def test_error_wraps_to_the_nearest_edge():
    plant = Plant(straight_tables(), 500.0)
    # a 3100 ps path at a 2000 ps period lands 900 ps before the next RX_CLK edge
    plant.shift_ps(3100.0 - plant.path_ps(0, 0, 0))
    assert plant.error_ps(0, 0, 0) == pytest.approx(-900.0)


def test_metastable_window_is_random_and_bounded():
    tables = straight_tables(offset=2.0, metastable=4.0)
    inside, outside = set(), set()
    for seed in range(20):
        plant = Plant(tables, 533.0, seed=seed)
        plant.preset(0, 9, 0)
        plant.shift_ps(plant.period_ps - plant.path_ps(0, 9, 0) + 3.0)
        inside.add(plant.reference_cycle(0, 0, 0, 0))
        plant.shift_ps(1.5)
        outside.add(plant.reference_cycle(0, 0, 0, 0))
    assert inside == {True, False}
    assert outside == {False}


@pytest.mark.parametrize("latency", [1, 4, 6])
def test_toggle_reaches_the_edge_latency_cycles_later(latency):
    plant = Plant(straight_tables(latency=latency), 533.0)
    plant.preset(0, 9, 0)
    seen = []
    for cycle in range(12):
        apply_req = 1 if cycle >= 2 else 0
        plant.reference_cycle(0, apply_req, 20, GRAY[7])
        seen.append(plant.codes)
    # the toggle is seen at edge 2, and edge 2 + latency is the first with the new codes
    assert seen.index((0, 7, 20)) == 2 + latency
    assert seen[1 + latency] == (0, 9, 0)


def test_band_acts_from_the_next_edge():
    plant = Plant(straight_tables(), 533.0)
    plant.reference_cycle(3, 0, 0, 0)
    assert plant.band == 0
    plant.reference_cycle(3, 0, 0, 0)
    assert plant.band == 3


def test_second_toggle_takes_its_own_codes():
    plant = Plant(straight_tables(latency=2), 533.0)
    plant.reference_cycle(0, 1, 5, GRAY[3])
    plant.reference_cycle(0, 0, 6, GRAY[4])
    plant.reference_cycle(0, 0, 6, GRAY[4])
    assert plant.codes == (0, 3, 5)
    plant.reference_cycle(0, 0, 6, GRAY[4])
    assert plant.codes == (0, 4, 6)


@pytest.mark.parametrize("code, high", [(0, True), (2, True), (3, False), (31, False)])
def test_monitor_reads_the_averaged_error(code, high):
    # 20 ps at 500 MHz is 2.56 LSB of T/256
    plant = Plant(straight_tables(), 500.0)
    plant.preset(0, 9, 0)
    plant.shift_ps(plant.period_ps - plant.path_ps(0, 9, 0) - 20.0)
    for _ in range(60):
        plant.reference_cycle(0, 0, 0, 0)
    assert plant.monitor(code) == high


def test_codes_out_of_range_fail():
    plant = Plant(straight_tables(), 533.0)
    with pytest.raises(ValueError):
        plant.path_ps(8, 0, 0)
    with pytest.raises(ValueError):
        plant.path_ps(0, 0, 32)
    with pytest.raises(ValueError):
        plant.monitor(32)
