"""Known-answer cases for the model bench's search window and lock point."""

import numpy as np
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


def sample_table(codes):
    """9 ps fine steps, NaN at every code the sample left out."""
    return [9.0 * code if code in codes else float("nan") for code in range(32)]


def test_sample_keeps_its_codes_at_a_small_offset():
    swept = []
    error = bench_model.sample_error(sample_table((0,) + tuple(range(3, 29))), -3.0, 0.0, Config(),
                                     lambda table: swept.append(1) or sample_table(range(32)))
    assert not swept
    # the middle of the 9 ps step that holds the offset, placed as far as the grid of places allows
    assert -9.0 < error < 0.0


@pytest.mark.parametrize("offset", [-98.0, 60.0])
def test_sample_fills_its_codes_when_the_offset_moves_the_lock(offset):
    swept = []
    error = bench_model.sample_error(sample_table((0,) + tuple(range(3, 29))), offset, 0.0, Config(),
                                     lambda table: swept.append(table) or sample_table(range(32)))
    assert len(swept) == 1 and np.isnan(swept[0][1]) and swept[0][3] == 27.0
    assert abs(error) > 40.0


def test_sample_with_codes_still_missing_fails():
    from model import loop

    with pytest.raises(loop.UnmeasuredCode):
        bench_model.sample_error(sample_table((0,) + tuple(range(3, 29))), -98.0, 0.0, Config(),
                                 lambda table: sample_table((0,) + tuple(range(3, 29))))


def test_code_margins_known_answer():
    # band 3 at 533 MHz: P(k) = 130 (k + 1) + 400, so code 0 (530 ps, 0.283T) reads too early, code 6 holds,
    # and code 15 (2480 ps, 1.322T) lies inside 3T/2 - 0.05T only by 0.128T
    margins = bench_model.code_margins(straight_tables(), [533.0])
    period = 1e6 / 533.0
    assert margins[0] == pytest.approx(530.0 / period - 0.55)
    assert margins[6] == pytest.approx(1310.0 / period - 0.55)
    assert margins[15] == pytest.approx(1.45 - 2480.0 / period)
    assert margins[0] < 0 < margins[6]


def test_code_margins_take_the_worst_frequency_in_either_order():
    tables = straight_tables(fixed=900.0)
    both = bench_model.code_margins(tables, [480.0, 600.0])
    reverse = bench_model.code_margins(tables, [600.0, 480.0])
    alone = [bench_model.code_margins(tables, [frequency]) for frequency in (480.0, 600.0)]
    assert list(both) == pytest.approx(list(reverse))
    assert list(both) == pytest.approx([min(a, b) for a, b in zip(*alone)])
    window = Config(search_low=6, search_high=12)
    assert min(both[6:13]) == pytest.approx(bench_model.search_margin(tables, [480.0, 600.0], window)[0])


def test_seeded_setting_has_its_own_folder_and_mismatch_header(tmp_path, monkeypatch):
    from burtap import bench, kit
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    plain = bench.Setting("seeded", [], ["tt"])
    assert "_mismatch" not in plain.header_file.read_text()
    plain.use_seed(7)
    assert plain.folder == tmp_path / "build" / "bench" / "seeded" / "tt" / "seed7"
    assert plain.header_file.parent == plain.folder
    assert "mos_tt_mismatch" in plain.header_file.read_text()
    assert ".option seed=7\n" in plain.header_file.read_text()


def errors_by_frequency(errors):
    """A stand-in for the placed runs that returns a fixed error at each frequency."""
    def placed(fine, offset, metastable, frequency_mhz, config=None):
        return errors[frequency_mhz], 10, 0.0, 3
    return placed


@pytest.mark.parametrize("frequencies", [(480.0, 533.0, 600.0), (600.0, 533.0, 480.0)])
@pytest.mark.parametrize("errors, worst", [({480.0: -4.0, 533.0: 6.0, 600.0: -23.5}, 23.5),
                                           ({480.0: 21.0, 533.0: -6.0, 600.0: 2.0}, 21.0),
                                           ({480.0: -3.0, 533.0: -9.0, 600.0: 4.0}, 9.0)])
def test_nominal_errors_take_the_worst_frequency(monkeypatch, frequencies, errors, worst):
    from model import loop

    monkeypatch.setattr(loop, "placed_static_error", errors_by_frequency(errors))
    monkeypatch.setattr(bench_model, "FREQUENCIES_MHZ", frequencies)
    figures = {}
    bench_model.nominal_errors(straight_tables(step=6.0), Config(), figures)
    assert figures["spe_worst_ps"] == pytest.approx(worst)
    assert figures["spe_signed_ps"] == pytest.approx(errors[533.0])
    assert figures["fine_range_ps"] == pytest.approx(186.0)


def test_nominal_errors_fail_on_a_garbled_error(monkeypatch):
    from burtap.measure import MeasureError
    from model import loop

    monkeypatch.setattr(loop, "placed_static_error", errors_by_frequency({480.0: 3.0, 533.0: float("nan"),
                                                                          600.0: 4.0}))
    with pytest.raises(MeasureError):
        bench_model.nominal_errors(straight_tables(), Config(), {})


def test_nominal_errors_need_tables_at_a_listed_frequency():
    from burtap.measure import MeasureError

    tables = straight_tables()
    tables.frequency_mhz = 550.0
    with pytest.raises(MeasureError, match="550 MHz"):
        bench_model.nominal_errors(tables, Config(), {})
