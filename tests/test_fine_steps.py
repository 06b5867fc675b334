"""Known-answer cases for the fine step tables at the process skews."""

from pathlib import Path

import numpy as np
import pytest

from benches.blocks import fine_steps
from burtap import kit

CASES = Path(__file__).parent / "cases"


def line(spacings):
    """Tap times of eight bands, each with even tap spacings."""
    return np.array([np.arange(1, 17) * spacing for spacing in spacings], dtype=float)


# Band delays of 1280 to 3520 ps: bands 2, 3 and 4 (1920, 2240 and 2560 ps) serve 480 to 600 MHz
TAPS = line([80 + 20 * band for band in range(8)])
LINEAR = 300 + 8 * np.arange(32.0)
VFINE = 0.4 + 0.005 * np.arange(32)


def fine_values(delays_ps, vfine=VFINE):
    values = {f"rise_c{code:02d}": delay * 1e-12 for code, delay in enumerate(delays_ps)}
    values.update({f"vfine_c{code:02d}": level for code, level in enumerate(vfine)})
    values.update(rise_fall_max=300.0, rise_fall_spread=270.0)
    return values


def line_values(taps_ps):
    return {f"b{band}_tap{k + 1:02d}": taps_ps[band][k] * 1e-12 for band in range(8) for k in range(16)}


def bent(steps):
    return 300 + np.concatenate([[0], np.cumsum(steps)])


# Parsing

def test_fine_table_reads_delays_in_ps_and_vfine_in_v():
    delays, vfine = fine_steps.fine_table(fine_values(LINEAR))
    assert delays == pytest.approx(LINEAR)
    assert vfine == pytest.approx(VFINE)


@pytest.mark.parametrize("missing", ["rise_c17", "vfine_c31"])
def test_fine_table_fails_on_a_missing_measure(missing):
    values = fine_values(LINEAR)
    del values[missing]
    with pytest.raises(fine_steps.StepsError, match=missing):
        fine_steps.fine_table(values)


@pytest.mark.parametrize("garbled", [float("nan"), float("inf"), "3.1e-10", None, True])
def test_fine_table_fails_on_a_garbled_value(garbled):
    values = fine_values(LINEAR)
    values["rise_c05"] = garbled
    with pytest.raises(fine_steps.StepsError, match="rise_c05"):
        fine_steps.fine_table(values)


@pytest.mark.parametrize("delay", [-40.0, 0.0, 1900.0])
def test_fine_table_fails_on_a_delay_outside_one_cycle(delay):
    delays = LINEAR.copy()
    delays[9] = delay
    with pytest.raises(fine_steps.StepsError, match="code 9"):
        fine_steps.fine_table(fine_values(delays))


def test_a_garbled_log_line_leaves_its_measure_missing():
    text = "".join(f"rise_c{code:02d} = {delay * 1e-12:.6e}\n" for code, delay in enumerate(LINEAR))
    text = text.replace("rise_c12 = ", "rise_c12 = nan ")
    values = kit.measures(text) | {f"vfine_c{code:02d}": 0.5 for code in range(32)}
    with pytest.raises(fine_steps.StepsError, match="rise_c12"):
        fine_steps.fine_table(values)


def test_line_taps_reads_every_band_in_ps():
    assert fine_steps.line_taps(line_values(TAPS)) == pytest.approx(TAPS)


def test_line_taps_fails_on_taps_out_of_order():
    taps = TAPS.copy()
    taps[5, [6, 7]] = taps[5, [7, 6]]
    with pytest.raises(fine_steps.StepsError, match="band 5"):
        fine_steps.line_taps(line_values(taps))


def test_line_taps_fails_on_a_missing_tap():
    values = line_values(TAPS)
    del values["b7_tap16"]
    with pytest.raises(fine_steps.StepsError, match="b7_tap16"):
        fine_steps.line_taps(values)


def test_serving_bands_take_the_window_from_480_to_600_mhz():
    assert fine_steps.serving_bands(TAPS[:, -1]) == (2, 3, 4)


def test_no_serving_band_fails():
    with pytest.raises(fine_steps.StepsError, match="no band"):
        fine_steps.serving_bands([500.0, 600.0, 700.0])


# Judging

def test_linear_steps():
    result = fine_steps.judge("tt", LINEAR, VFINE, TAPS)
    assert result.range == pytest.approx(248)
    assert (result.step_max, result.step_min) == pytest.approx((8, 8))
    assert result.bands == (2, 3, 4)
    assert (result.coarse, result.coarse_band) == (160, 4)
    assert result.range_over_coarse == pytest.approx(248 / 160)

    # 120 and 160 ps are whole windows; 140 ps lies between R = 17 (136 ps) and 18 and calibration takes 17
    assert result.swap == pytest.approx(4)
    assert result.swap_coarse == 140
    assert (result.ratio_low, result.ratio_high) == (15, 20)
    assert result.misses == ()


def test_a_factor_of_two_in_the_delays():
    result = fine_steps.judge("tt", 2 * LINEAR, VFINE, TAPS)
    assert result.range == pytest.approx(496)
    assert result.step_max == pytest.approx(16)
    assert result.range_over_coarse == pytest.approx(496 / 160)

    # 120 ps falls between R = 7 (112 ps) and 8 (128 ps), so the swap lands 8 ps off
    assert result.swap == pytest.approx(8)
    assert result.swap_coarse == 120
    assert (result.ratio_low, result.ratio_high) == (7, 10)


def test_the_coarse_step_is_the_largest_spacing_of_a_serving_band():
    taps = TAPS.copy()
    taps[3, 8:] += 30
    result = fine_steps.judge("tt", LINEAR, VFINE, taps)
    assert (result.coarse, result.coarse_band) == (170, 3)
    assert result.range_over_coarse == pytest.approx(248 / 170)


def test_two_codes_in_swapped_order_are_a_miss_without_a_swap():
    delays = LINEAR.copy()
    delays[[10, 11]] = delays[[11, 10]]
    result = fine_steps.judge("tt", delays, VFINE, TAPS)
    assert result.step_max == pytest.approx(16)
    assert result.step_max_code == 9
    assert result.step_min == pytest.approx(-8)
    assert result.step_min_code == 10
    assert np.isnan(result.swap)
    assert any("code 10 to 11" in miss for miss in result.misses)
    assert any("no swap" in miss for miss in result.misses)


def test_a_bend_at_the_bottom():
    # steps from 22 ps at code 0 down to 10 ps: calibration at the top finds R = 13, and a swap down
    # from code 0 lands at d(13) - d(0) - 160 = 286 - 31.2 - 160 ps
    result = fine_steps.judge("fs_hot_low", bent(np.linspace(22, 10, 31)), VFINE, TAPS)
    assert (result.step_max, result.step_max_code) == (pytest.approx(22), 0)
    assert (result.step_min, result.step_min_code) == (pytest.approx(10), 30)
    assert result.swap == pytest.approx(94.8)
    assert result.swap_coarse == 160
    assert (result.ratio_low, result.ratio_high) == (6, 13)
    assert any(miss.startswith("largest step 22.0 ps (code 0 to 1)") for miss in result.misses)
    assert any(miss.startswith("swap jump 94.8 ps") for miss in result.misses)


def test_the_same_bend_at_the_top():
    # calibration at the bottom finds R = 12 for 140 ps, and a swap up from 31 lands
    # 140 - (d(31) - d(19)) = 140 - 237.6 ps off
    result = fine_steps.judge("sf_cold_high", bent(np.linspace(10, 22, 31)), VFINE, TAPS)
    assert (result.step_max, result.step_max_code) == (pytest.approx(22), 30)
    assert (result.step_min, result.step_min_code) == (pytest.approx(10), 0)
    assert result.swap == pytest.approx(97.6)
    assert result.swap_coarse == 140
    assert any(miss.startswith("largest step 22.0 ps (code 30 to 31)") for miss in result.misses)


def test_a_step_of_exactly_20_ps_is_a_miss_and_one_under_is_not():
    steps = np.full(31, 8.0)
    steps[3] = 20.0
    assert any("largest step" in miss for miss in fine_steps.judge("tt", bent(steps), VFINE, TAPS).misses)
    steps[3] = 19.9
    assert not any("largest step" in miss for miss in fine_steps.judge("tt", bent(steps), VFINE, TAPS).misses)


def test_a_short_range_misses_both_range_rows_and_has_no_swap():
    result = fine_steps.judge("ss_cold", 300 + 2.3 * np.arange(32.0), VFINE, TAPS)
    assert result.range == pytest.approx(71.3)
    assert any("range 71.3 ps is under 186 ps" in miss for miss in result.misses)
    assert any("coarse steps, under 1.1" in miss for miss in result.misses)
    assert any("no swap" in miss for miss in result.misses)
    assert np.isnan(result.swap)


def test_judge_fails_on_garbled_arrays():
    with pytest.raises(fine_steps.StepsError):
        fine_steps.judge("tt", LINEAR[:31], VFINE, TAPS)
    with pytest.raises(fine_steps.StepsError):
        fine_steps.judge("tt", LINEAR, VFINE, TAPS[:7])
    delays = LINEAR.copy()
    delays[4] = np.nan
    with pytest.raises(fine_steps.StepsError):
        fine_steps.judge("tt", delays, VFINE, TAPS)


# A run's logs

def test_the_tt_logs_agree_with_the_fine_deck_own_figures():
    fine = kit.measures((CASES / "fine_steps_fine_tt.log").read_text())
    taps = fine_steps.line_taps(kit.measures((CASES / "fine_steps_dline_tt.log").read_text()))
    delays, vfine = fine_steps.fine_table(fine)
    result = fine_steps.judge("tt", delays, vfine, taps)
    assert result.range == pytest.approx(fine["rise_range"], abs=1e-3)
    assert result.step_max == pytest.approx(fine["rise_step_max"], abs=1e-3)
    assert result.step_min == pytest.approx(fine["rise_step_min"], abs=1e-3)


# Exit status

POINTS = {"tt": kit.Corner("tt", "tt", 1.2, 27), "fs_hot_low": kit.Corner("fs_hot_low", "fs", 1.14, 125)}


def test_every_corner_met_exits_zero(tmp_path, capsys):
    values = {(deck, name): (fine_values(LINEAR) if deck == "fine" else line_values(TAPS))
              for deck in ("fine", "dline") for name in POINTS}
    assert fine_steps.finish(POINTS, values, [], [tmp_path / "plot.png"], [tmp_path / "tables.md"]) == 0
    assert "every corner met" in capsys.readouterr().out
    assert (tmp_path / "plot.png").stat().st_size > 0
    assert "| fs_hot_low |" in (tmp_path / "tables.md").read_text()


def test_a_miss_is_printed_for_every_corner_and_exits_with_the_miss_status(capsys):
    values = {("fine", "tt"): fine_values(bent(np.linspace(22, 10, 31))), ("dline", "tt"): line_values(TAPS),
              ("fine", "fs_hot_low"): fine_values(LINEAR), ("dline", "fs_hot_low"): line_values(TAPS)}
    assert fine_steps.finish(POINTS, values, []) == fine_steps.MISSED
    out = capsys.readouterr().out
    assert "== tt" in out and "== fs_hot_low" in out
    assert "MISS largest step" in out and "MISSED at tt" in out


def test_a_failed_run_fails_after_the_other_corners_print(capsys):
    values = {("fine", "tt"): fine_values(LINEAR), ("dline", "tt"): line_values(TAPS),
              ("dline", "fs_hot_low"): line_values(TAPS)}
    status = fine_steps.finish(POINTS, values, ["fine at fs_hot_low: ngspice failed"])
    assert isinstance(status, str) and "failed" in status
    out = capsys.readouterr().out
    assert "== tt" in out and "FAILED fine at fs_hot_low" in out


def test_a_missing_measure_fails_even_when_the_run_passed(capsys):
    fine = fine_values(LINEAR)
    del fine["vfine_c00"]
    values = {("fine", "tt"): fine, ("dline", "tt"): line_values(TAPS)}
    status = fine_steps.finish({"tt": POINTS["tt"]}, values, [])
    assert isinstance(status, str)
    assert "vfine_c00" in capsys.readouterr().out
