"""Known-answer cases for burtap.measure."""

from pathlib import Path

import numpy as np
import pytest

from burtap import measure
from burtap.measure import MeasureError

CASES = Path(__file__).parent / "cases"
NAMES = ["v(rx_clk)", "v(clk360)"]
T = 1876.0
VDD = 1.2


def wave(transitions, stop, ramp=40.0, start_level=0.0):
    """A piecewise-linear waveform on a 1 ps grid from (mid time, new level) transitions."""
    times, levels = [0.0], [start_level]
    for centre, level in transitions:
        times += [centre - ramp / 2, centre + ramp / 2]
        levels += [levels[-1], level]
    times.append(stop)
    levels.append(levels[-1])
    grid = np.arange(0.0, stop + 1.0, 1.0)
    return grid, np.interp(grid, times, levels)


def clock(cycles=6, first=200.0, high=T / 2, top=VDD, bottom=0.0, changes=None):
    """A clock whose cycle k may take its own high width, top or bottom from changes[k]."""
    transitions = []
    for k in range(cycles):
        cycle = {"high": high, "top": top, "bottom": bottom}
        cycle.update((changes or {}).get(k, {}))
        rise = first + k * T
        transitions += [(rise, cycle["top"]), (rise + cycle["high"], cycle["bottom"])]
    return wave(transitions, first + cycles * T)


def dip(time, values, centre, half_width, to):
    """A triangular excursion from the waveform to level `to` at centre."""
    depth = np.interp(centre, time, values) - to
    return values - depth * np.clip(1 - np.abs(time - centre) / half_width, 0, None)


def test_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# Waveform files

def test_load_pairs_layout():
    time, columns = measure.load_wrdata(CASES / "clocks.txt", NAMES)
    assert list(columns) == NAMES
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(4200.0)
    assert len(time) == len(columns["v(rx_clk)"]) == len(columns["v(clk360)"])
    assert columns["v(rx_clk)"].max() == pytest.approx(1.14)
    assert np.interp(125.0, time, columns["v(rx_clk)"]) == pytest.approx(0.57)
    assert np.interp(125.0, time, columns["v(clk360)"]) == 0.0


def test_load_single_scale_with_names_matches_pairs():
    time, columns = measure.load_wrdata(CASES / "clocks.txt", NAMES)
    named_time, named = measure.load_wrdata(CASES / "clocks_named.txt", NAMES)
    np.testing.assert_array_equal(named_time, time)
    for name in NAMES:
        np.testing.assert_array_equal(named[name], columns[name])


def test_file_to_phase_error():
    time, columns = measure.load_wrdata(CASES / "clocks.txt", NAMES)
    vdd = 1.14
    rx = measure.crossings(time, columns["v(rx_clk)"], vdd / 2, "rise", 0.1 * vdd)
    clk = measure.crossings(time, columns["v(clk360)"], vdd / 2, "rise", 0.1 * vdd)
    falls = measure.crossings(time, columns["v(rx_clk)"], vdd / 2, "fall", 0.1 * vdd)
    np.testing.assert_allclose(rx, [125.0, 2001.0, 3877.0], atol=1e-6)
    np.testing.assert_allclose(clk, [2038.0, 3914.0], atol=1e-6)
    np.testing.assert_allclose(falls, [1063.0, 2939.0], atol=1e-6)
    np.testing.assert_allclose(measure.phase_errors(clk, rx, T), [37.0, 37.0], atol=1e-6)


@pytest.mark.parametrize("name", [
    "garbled_token.txt", "garbled_truncated.txt", "garbled_nan.txt", "garbled_backwards.txt",
    "garbled_repeat.txt", "garbled_scales.txt", "garbled_width.txt", "garbled_names.txt",
    "single_sample.txt", "empty.txt", "absent.txt",
])
def test_load_garbled_raises(name):
    with pytest.raises(MeasureError):
        measure.load_wrdata(CASES / name, NAMES)


@pytest.mark.parametrize("names", [
    ["v(rx_clk)"], ["v(rx_clk)", "v(clk360)", "v(clk90)"], ["v(rx_clk)", "v(rx_clk)"], [],
])
def test_load_names_that_do_not_fit_raise(names):
    with pytest.raises(MeasureError):
        measure.load_wrdata(CASES / "clocks.txt", names)


def test_load_wrong_names_against_name_line_raise():
    with pytest.raises(MeasureError):
        measure.load_wrdata(CASES / "clocks_named.txt", ["v(rx_clk)", "v(clk90)"])


# Crossings

def test_crossings_rise_and_fall_of_trapezoid():
    time, values = clock(cycles=4)
    rises = 200.0 + T * np.arange(4)
    np.testing.assert_allclose(measure.crossings(time, values, VDD / 2, "rise", 0.1 * VDD), rises, atol=1e-9)
    np.testing.assert_allclose(measure.crossings(time, values, VDD / 2, "fall", 0.1 * VDD), rises + T / 2,
                               atol=1e-9)


def test_crossings_interpolate_between_samples():
    time = [0.0, 10.0, 20.0, 30.0]
    rise = measure.crossings(time, [0.0, 0.3, 1.2, 1.2], 0.6, "rise", 0.1)
    fall = measure.crossings(time, [1.2, 0.9, 0.0, 0.0], 0.6, "fall", 0.1)
    np.testing.assert_allclose(rise, [40.0 / 3], atol=1e-12)
    np.testing.assert_allclose(fall, [40.0 / 3], atol=1e-12)
    assert measure.crossings(time, [0.0, 0.3, 1.2, 1.2], 0.6, "fall", 0.1).size == 0


@pytest.mark.parametrize("band, expected", [
    (0.0, [18.0, 100.0 / 3]), (0.04, [18.0, 100.0 / 3]), (0.08, [100.0 / 3]), (0.15, [100.0 / 3]),
])
def test_crossings_wiggle_and_band(band, expected):
    time = np.arange(0.0, 70.0, 10.0)
    values = [0.0, 0.4, 0.65, 0.55, 0.7, 1.2, 1.2]
    np.testing.assert_allclose(measure.crossings(time, values, 0.6, "rise", band), expected, atol=1e-12)


@pytest.mark.parametrize("time, values, level, direction, band", [
    ([0.0, 1.0, 2.0], [0.0, 1.2], 0.6, "rise", 0.1),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.2], 0.6, "rise", 0.1),
    ([0.0, 2.0, 1.0], [0.0, 0.6, 1.2], 0.6, "rise", 0.1),
    ([0.0, 1.0, 2.0], [0.0, 0.6, 1.2], 0.6, "up", 0.1),
    ([0.0, 1.0, 2.0], [0.0, 0.6, 1.2], 0.6, "rise", -0.1),
    ([0.0, 1.0, 2.0], [0.0, 0.6, 1.2], None, "rise", 0.1),
    ([], [], 0.6, "rise", 0.1),
])
def test_crossings_bad_input_raises(time, values, level, direction, band):
    with pytest.raises(MeasureError):
        measure.crossings(time, values, level, direction, band)


# Phase errors

RX = 100.0 + T * np.arange(10)


@pytest.mark.parametrize("skew", [25.0, -25.0])
def test_phase_errors_sign(skew):
    np.testing.assert_allclose(measure.phase_errors(RX[1:] + skew, RX, T), skew, atol=1e-9)


def test_phase_errors_pick_nearest_edge():
    edges = [RX[1] + 900.0, RX[3] - 900.0]
    np.testing.assert_allclose(measure.phase_errors(edges, RX, T), [900.0, -900.0], atol=1e-9)


@pytest.mark.parametrize("edges, reference, period", [
    ([RX[-1] + 1000.0], RX, T),
    ([RX[0] - 1000.0], RX, T),
    ([RX[2]], RX, T * 1e-12),
    ([RX[2]], RX[:1], T),
    ([], RX, T),
    ([RX[3], RX[2]], RX, T),
    ([RX[2]], RX, 0.0),
])
def test_phase_errors_bad_input_raises(edges, reference, period):
    with pytest.raises(MeasureError):
        measure.phase_errors(edges, reference, period)


# Static phase error

def dither_run(up_error, down_error, cycles=210, first_dither=20, period=16):
    """Edges, RX_CLK and a per-cycle code log of a loop that dithers after an acquisition."""
    reference = 500.0 + T * np.arange(cycles + 1)
    codes = np.full(cycles + 1, 10)
    codes[2:10] = np.arange(2, 10)
    for k in range(first_dither, cycles + 1):
        codes[k] = 11 if (k - first_dither) % period < period // 2 else 10
    errors = np.where(codes[:-2] == 11, up_error, down_error).astype(float)
    errors[:first_dither] = 100.0
    edges = reference[1:cycles] + errors[:cycles - 1]
    return edges, reference, reference + 300.0, codes


@pytest.mark.parametrize("up_error, down_error, mean", [(12.0, -4.0, 4.0), (4.0, -12.0, -4.0)])
def test_static_phase_error_whole_periods(up_error, down_error, mean):
    edges, reference, log_times, codes = dither_run(up_error, down_error)
    result = measure.static_phase_error(edges, reference, log_times, codes, T, start=reference[20] - 10.0)
    assert result.mean == pytest.approx(mean, abs=1e-9)
    assert result.cycles == 176
    assert result.dither_pp == pytest.approx(16.0, abs=1e-9)
    assert result.codes == (10, 11)


@pytest.mark.parametrize("high_error, low_error, mean", [(12.0, -4.0, 4.0), (4.0, -12.0, -4.0)])
def test_static_phase_error_approach_from_above(high_error, low_error, mean):
    # preset at 11 above a lock between 9 and 10: one step down, then whole periods from code 9
    edges, reference, log_times, codes = dither_run(high_error, low_error)
    codes[10:20] = 11
    codes[20:] = np.where(codes[20:] == 11, 9, 10)
    errors = np.where(codes[:-2] == 10, high_error, low_error).astype(float)
    errors[:20] = 100.0
    edges = reference[1:-1] + errors[:reference.size - 2]
    result = measure.static_phase_error(edges, reference, log_times, codes, T, start=reference[10] + 310.0)
    assert result.mean == pytest.approx(mean, abs=1e-9)
    assert result.cycles == 176
    assert result.codes == (9, 10)


def test_static_phase_error_codes_show_a_wide_dither():
    edges, reference, log_times, codes = dither_run(12.0, -4.0)
    codes[60] = 12
    result = measure.static_phase_error(edges, reference, log_times, codes, T, start=reference[20] - 10.0)
    assert result.codes == (10, 11, 12)


def test_static_phase_error_short_run():
    edges, reference, log_times, codes = dither_run(12.0, -4.0, cycles=80)
    start = reference[20] - 10.0
    with pytest.raises(MeasureError):
        measure.static_phase_error(edges, reference, log_times, codes, T, start=start)
    result = measure.static_phase_error(edges, reference, log_times, codes, T, start=start, minimum_cycles=32)
    assert result.cycles == 48
    assert result.mean == pytest.approx(4.0, abs=1e-9)


def test_static_phase_error_bad_input_raises():
    edges, reference, log_times, codes = dither_run(12.0, -4.0)
    with pytest.raises(MeasureError):
        measure.static_phase_error(edges, reference, log_times, codes, T, start=reference[-1])
    with pytest.raises(MeasureError):
        measure.static_phase_error(edges, reference, log_times, np.full(codes.size, 10), T, start=0.0)
    with pytest.raises(MeasureError):
        measure.static_phase_error(edges, reference, log_times[:-1], codes, T, start=0.0)
    garbled = codes.astype(float)
    garbled[50] = np.nan
    with pytest.raises(MeasureError):
        measure.static_phase_error(edges, reference, log_times, garbled, T, start=0.0)


# Peak to peak

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_peak_to_peak_window(sign):
    times = [0.0, 10.0, 20.0, 30.0, 40.0]
    errors = sign * np.array([50.0, 5.0, -3.0, 9.0, -70.0])
    assert measure.peak_to_peak(times, errors, 5.0, 35.0) == pytest.approx(12.0)
    assert measure.peak_to_peak(times, errors, 10.0, 30.0) == pytest.approx(12.0)
    assert measure.peak_to_peak(times, errors, 0.0, 20.0) == pytest.approx(53.0)


@pytest.mark.parametrize("times, errors, start, stop", [
    ([0.0, 10.0, 20.0], [1.0, 2.0, 3.0], 5.0, 15.0),
    ([0.0, 10.0, 20.0], [1.0, 2.0, 3.0], 20.0, 0.0),
    ([0.0, 10.0, 20.0], [1.0, 2.0], 0.0, 20.0),
    ([0.0, 10.0, 20.0], [1.0, np.nan, 3.0], 0.0, 20.0),
])
def test_peak_to_peak_bad_input_raises(times, errors, start, stop):
    with pytest.raises(MeasureError):
        measure.peak_to_peak(times, errors, start, stop)


# Runts

WINDOW = (200.0 + T / 4, 300.0 + 5.5 * T)


def count_runts(time, values):
    return tuple(measure.runts(time, values, VDD, T, *WINDOW))


@pytest.mark.parametrize("changes, expected", [
    ({}, (0, 0, 0)),
    ({2: {"high": 460.0}}, (1, 0, 0)),
    ({2: {"high": 480.0}}, (0, 0, 0)),
    ({2: {"high": T - 460.0}}, (1, 0, 0)),
    ({2: {"high": T - 480.0}}, (0, 0, 0)),
    ({2: {"top": 0.85 * VDD}}, (0, 1, 0)),
    ({2: {"top": 0.95 * VDD}}, (0, 0, 0)),
    ({2: {"bottom": 0.15 * VDD}}, (0, 1, 0)),
    ({2: {"bottom": 0.05 * VDD}}, (0, 0, 0)),
    ({1: {"high": 300.0}, 3: {"bottom": 0.15 * VDD}}, (1, 1, 0)),
    ({1: {"top": 0.85 * VDD}, 3: {"high": T - 300.0}}, (1, 1, 0)),
    ({2: {"high": 300.0, "top": 0.85 * VDD}}, (1, 0, 0)),
    ({0: {"high": 300.0}}, (0, 0, 0)),
])
def test_runt_pulses(changes, expected):
    assert count_runts(*clock(changes=changes)) == expected


@pytest.mark.parametrize("centres, to, expected", [
    ([200.0 + 2 * T + 469.0], 0.7 * VDD, (0, 0, 1)),
    ([200.0 + 2 * T + 469.0], 0.95 * VDD, (0, 0, 0)),
    ([200.0 + 2 * T + 300.0, 200.0 + 2 * T + 600.0], 0.7 * VDD, (0, 0, 2)),
    ([200.0 + 2 * T + 469.0 + T / 2], 0.3 * VDD, (0, 0, 1)),
    ([200.0 + 2 * T + 469.0 + T / 2], 0.05 * VDD, (0, 0, 0)),
    ([200.0 + 2 * T + 469.0], 0.2 * VDD, (3, 0, 0)),
])
def test_glitches(centres, to, expected):
    time, values = clock()
    for centre in centres:
        values = dip(time, values, centre, 50.0, to)
    assert count_runts(time, values) == expected


def test_runts_total():
    assert measure.Runts(1, 2, 3).total == 6


@pytest.mark.parametrize("vdd, period, start, stop, flat", [
    (VDD, T, 0.0, 200.0 + 7 * T, False),
    (VDD, T, 500.0, 300.0, False),
    (0.0, T, *WINDOW, False),
    (VDD, np.nan, *WINDOW, False),
    (VDD, T, *WINDOW, True),
    (VDD, T, 250.0, 900.0, False),
])
def test_runts_bad_input_raises(vdd, period, start, stop, flat):
    time, values = clock()
    if flat:
        values = np.zeros_like(values)
    with pytest.raises(MeasureError):
        measure.runts(time, values, vdd, period, start, stop)


# Missing edges

REFERENCE = 500.0 + T * np.arange(21)
LINE_UP = REFERENCE[1:20] + 30.0
EDGE_WINDOW = (REFERENCE[2] - 1.0, REFERENCE[18] + 1.0)


def edges_without(*cycles):
    return np.delete(LINE_UP, [cycle - 1 for cycle in cycles])


@pytest.mark.parametrize("edges, expected", [
    (LINE_UP, (0, 0)),
    (edges_without(5), (1, 0)),
    (edges_without(2), (1, 0)),
    (edges_without(18), (1, 0)),
    (edges_without(1, 19), (0, 0)),
    (edges_without(4, 11, 12), (3, 0)),
    (np.sort(np.append(LINE_UP, REFERENCE[7] + 630.0)), (0, 1)),
    (np.sort(np.append(edges_without(3), REFERENCE[15] - 500.0)), (1, 1)),
    (np.sort(np.append(edges_without(15), REFERENCE[3] + 500.0)), (1, 1)),
    (np.where(np.isclose(LINE_UP, REFERENCE[9] + 30.0), REFERENCE[9] + T / 2 + 50.0, LINE_UP), (1, 1)),
    (np.empty(0), (17, 0)),
])
def test_missing_edges(edges, expected):
    assert tuple(measure.missing_edges(edges, REFERENCE, T, *EDGE_WINDOW)) == expected


@pytest.mark.parametrize("edges, reference, period, start, stop", [
    (LINE_UP, REFERENCE, T, REFERENCE[2], REFERENCE[-1] + 10.0),
    (LINE_UP, REFERENCE, T, REFERENCE[0] - 10.0, REFERENCE[5]),
    (LINE_UP, REFERENCE, T * 1e-12, *EDGE_WINDOW),
    (LINE_UP, REFERENCE, T, EDGE_WINDOW[1], EDGE_WINDOW[0]),
    (LINE_UP[::-1], REFERENCE, T, *EDGE_WINDOW),
    (LINE_UP, REFERENCE, T, REFERENCE[2] + 10.0, REFERENCE[2] + 20.0),
])
def test_missing_edges_bad_input_raises(edges, reference, period, start, stop):
    with pytest.raises(MeasureError):
        measure.missing_edges(edges, reference, period, start, stop)


# Recovery

STEP_EDGES = T * np.arange(60)
STEP_TIME = STEP_EDGES[19] + 100.0
DITHER = np.where(np.arange(60) % 2 == 0, 2.0, 8.0)


def step_errors(after_step):
    errors = DITHER.copy()
    errors[20:20 + len(after_step)] = after_step
    return errors


OVERSHOOT = [53.0, 53.0, 47.0, 41.0, 35.0, 29.0, 23.0, 17.0, 11.0, -3.0, 4.0]
BOUNDARY = [53.0, 53.0, 47.0, 41.0, 35.0, 29.0, 23.0, 17.0, 11.0]


@pytest.mark.parametrize("after_step, expected", [
    (OVERSHOOT, 11),
    ([10.0 - value for value in OVERSHOOT], 11),
    (BOUNDARY, 9),
    ([10.0 - value for value in BOUNDARY], 9),
    ([53.0], 2),
])
def test_recovery_cycles(after_step, expected):
    assert measure.recovery_cycles(STEP_EDGES, step_errors(after_step), STEP_TIME, 5.0, 6.0) == expected


@pytest.mark.parametrize("errors, step_time, fine_step", [
    (DITHER, STEP_TIME, 6.0),
    (step_errors([53.0] * 40), STEP_TIME, 6.0),
    (step_errors([53.0] * 36), STEP_TIME, 6.0),
    (step_errors(OVERSHOOT), STEP_EDGES[-1] + 10.0, 6.0),
    (step_errors(OVERSHOOT), STEP_TIME, 0.0),
    (step_errors(OVERSHOOT)[:-1], STEP_TIME, 6.0),
])
def test_recovery_bad_input_raises(errors, step_time, fine_step):
    with pytest.raises(MeasureError):
        measure.recovery_cycles(STEP_EDGES, errors, step_time, 5.0, fine_step)


# Locked phase of a preset loop

PRESET_EDGES = 500.0 + T * np.arange(20)
PRESET_ERRORS = np.where(np.arange(20) < 5, 90.0, -6.0)
PRESET_WINDOW = (PRESET_EDGES[6] - 10.0, PRESET_EDGES[14] + 10.0)


@pytest.mark.parametrize("decisions, step_up, step_down, expected", [
    ([1, 1, 1], 8.0, 12.0, -2.0),
    ([0, 0, 0], 8.0, 12.0, -12.0),
    ([1, 0, 1], 12.0, 8.0, 0.0),
    ([0, 1, 0], 12.0, 8.0, -10.0),
])
def test_locked_phase(decisions, step_up, step_down, expected):
    phase = measure.locked_phase(PRESET_EDGES, PRESET_ERRORS, *PRESET_WINDOW, decisions, step_up, step_down)
    assert phase == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("errors, window, decisions, step_up", [
    (PRESET_ERRORS, PRESET_WINDOW, [1, 0], 8.0),
    (PRESET_ERRORS, PRESET_WINDOW, [], 8.0),
    (PRESET_ERRORS, PRESET_WINDOW, [1, 2, 1], 8.0),
    (PRESET_ERRORS, (PRESET_EDGES[2], PRESET_EDGES[9]), [1], 8.0),
    (PRESET_ERRORS, (PRESET_EDGES[7] - 10.0, PRESET_EDGES[9] + 10.0), [1], 8.0),
    (PRESET_ERRORS, PRESET_WINDOW[::-1], [1], 8.0),
    (PRESET_ERRORS, PRESET_WINDOW, [1], 0.0),
    (np.where(np.arange(20) == 10, np.nan, PRESET_ERRORS), PRESET_WINDOW, [1], 8.0),
    (PRESET_ERRORS[:-1], PRESET_WINDOW, [1], 8.0),
])
def test_locked_phase_bad_input_raises(errors, window, decisions, step_up):
    with pytest.raises(MeasureError):
        measure.locked_phase(PRESET_EDGES, errors, *window, decisions, step_up, 8.0)


@pytest.mark.parametrize("model, reference, expected", [
    (150.0, 125.0, 20.0),
    (100.0, 125.0, 20.0),
    (125.0, 100.0, 25.0),
    (0.0, 80.0, 100.0),
])
def test_agreement_pct(model, reference, expected):
    assert measure.agreement_pct(model, reference) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("model, reference", [(100.0, 0.0), (100.0, -50.0), (-10.0, 100.0), (np.nan, 100.0),
                                              ("many", 100.0)])
def test_agreement_bad_input_raises(model, reference):
    with pytest.raises(MeasureError):
        measure.agreement_pct(model, reference)


# Delay line

def test_tap_spacings():
    spacings = np.full(15, 120.0)
    spacings[6] = 135.0
    taps = 100.0 + np.concatenate([[0.0], np.cumsum(spacings)])
    np.testing.assert_allclose(measure.tap_spacings(taps), spacings, atol=1e-9)


@pytest.mark.parametrize("taps", [
    100.0 + 120.0 * np.arange(15),
    100.0 + 120.0 * np.arange(17),
    np.where(np.arange(16) == 9, 100.0 + 120.0 * 8, 100.0 + 120.0 * np.arange(16)),
    np.where(np.arange(16) == 9, np.nan, 100.0 + 120.0 * np.arange(16)),
])
def test_tap_spacings_bad_input_raises(taps):
    with pytest.raises(MeasureError):
        measure.tap_spacings(taps)


def fine_delays(steps):
    return 300.0 + np.concatenate([[0.0], np.cumsum(steps)])


@pytest.mark.parametrize("big, bigger", [(10, 25), (25, 10), (0, 30), (30, 0)])
def test_fine_figures(big, bigger):
    steps = np.full(31, 6.0)
    steps[big], steps[bigger] = 9.0, 14.0
    line = measure.fine_figures(fine_delays(steps))
    np.testing.assert_allclose(line.steps, steps, atol=1e-9)
    assert line.range == pytest.approx(197.0)
    assert line.max_step == pytest.approx(14.0)


@pytest.mark.parametrize("delays", [
    fine_delays(np.full(30, 6.0)),
    fine_delays(np.full(32, 6.0)),
    fine_delays(np.where(np.arange(31) == 12, -1.0, 6.0)),
    fine_delays(np.where(np.arange(31) == 12, np.nan, 6.0)),
])
def test_fine_figures_bad_input_raises(delays):
    with pytest.raises(MeasureError):
        measure.fine_figures(delays)


def test_fine_range_is_code_31_less_code_0():
    assert measure.fine_range(fine_delays(np.full(31, 6.0))) == pytest.approx(186.0)
    # doubled steps double the range, and a table given top code first reads negative
    assert measure.fine_range(fine_delays(np.full(31, 12.0))) == pytest.approx(372.0)
    assert measure.fine_range(fine_delays(np.full(31, 6.0))[::-1]) == pytest.approx(-186.0)


def test_fine_range_keeps_a_flat_bottom():
    # the lower codes barely move the delay, as in the cold at ss, and the range still reads
    steps = np.where(np.arange(31) < 4, 0.0, 3.0)
    assert measure.fine_range(fine_delays(steps)) == pytest.approx(81.0)


@pytest.mark.parametrize("delays", [
    fine_delays(np.full(30, 6.0)),
    fine_delays(np.full(32, 6.0)),
    fine_delays(np.where(np.arange(31) == 30, np.nan, 6.0)),
    [],
    ["0", "six"],
])
def test_fine_range_bad_input_raises(delays):
    with pytest.raises(MeasureError):
        measure.fine_range(delays)


@pytest.mark.parametrize("values", [[-12.5, 3.0, 9.0], [9.0, 3.0, -12.5], [3.0, -12.5, 9.0]])
def test_worst_magnitude_in_any_order(values):
    assert measure.worst_magnitude(values) == pytest.approx(12.5)


def test_worst_magnitude_of_positive_errors():
    assert measure.worst_magnitude([4.0, 21.0, -20.9]) == pytest.approx(21.0)


@pytest.mark.parametrize("values", [[], [1.0, np.nan, 2.0], [np.inf], ["-3 ps"], [[1.0, 2.0], [3.0, 4.0]]])
def test_worst_magnitude_bad_input_raises(values):
    with pytest.raises(MeasureError):
        measure.worst_magnitude(values)


SLOW_THEN_FAST = fine_delays(np.where(np.arange(31) < 15, 5.0, 7.0))


@pytest.mark.parametrize("coarse, expected", [(120.0, (20, 12.0)), (123.0, (20, 13.0)), (124.0, (21, 13.0))])
def test_window_error(coarse, expected):
    result = measure.window_error(SLOW_THEN_FAST, coarse)
    assert result.ratio == expected[0]
    assert result.worst == pytest.approx(expected[1])


@pytest.mark.parametrize("coarse", [400.0, 0.0, 2.0, np.nan])
def test_window_error_bad_input_raises(coarse):
    with pytest.raises(MeasureError):
        measure.window_error(SLOW_THEN_FAST, coarse)


@pytest.mark.parametrize("delays, expected", [
    ([1850.0, 2150.0, 2560.0], 100 * (2.35 * 2150 / 4710 - 1.05)),
    ([2150.0, 2450.0], 1.0),
    ([1800.0, 2140.0], 100 * (2140 * 480e-6 - 1.05)),
    ([1700.0, 2600.0], 100 * (2.35 * 1700 / 4300 - 1.05)),
])
def test_cover_margin(delays, expected):
    assert measure.cover_margin_pct(delays) == pytest.approx(expected, abs=1e-9)
    assert measure.cover_margin_pct(delays[::-1]) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("delays, f_low, f_high", [
    ([], 480.0, 600.0), ([2000.0, -10.0], 480.0, 600.0), ([2000.0, np.nan], 480.0, 600.0),
    ([2000.0], 600.0, 480.0),
])
def test_cover_margin_bad_input_raises(delays, f_low, f_high):
    with pytest.raises(MeasureError):
        measure.cover_margin_pct(delays, f_low, f_high)


@pytest.mark.parametrize("delays, expected", [
    ([1000.0, 1200.0, 1250.0], 100 * (1300 / 1260 - 1)),
    ([1000.0, 1050.0, 1280.0], 100 * (1365 / 1344 - 1)),
    ([1200.0, 1000.0, 1250.0], 100 * (1300 / 1260 - 1)),
    ([1000.0, 1300.0], 100 * (1300 / 1365 - 1)),
])
def test_overlap(delays, expected):
    assert measure.overlap_pct(delays) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("delays", [[1000.0], [1000.0, 0.0], [1000.0, np.inf]])
def test_overlap_bad_input_raises(delays):
    with pytest.raises(MeasureError):
        measure.overlap_pct(delays)


def spacings_with(largest):
    spacings = np.full(15, 90.0)
    spacings[7] = largest
    return spacings


@pytest.mark.parametrize("second, third, expected", [(140.0, 150.0, 190 / 150), (160.0, 150.0, 190 / 160)])
def test_fine_ratio_serving_bands_only(second, third, expected):
    delays = [1500.0, 2000.0, 2300.0, 3000.0]
    spacings = [spacings_with(200.0), spacings_with(second), spacings_with(third), spacings_with(250.0)]
    assert measure.fine_ratio(190.0, delays, spacings) == pytest.approx(expected)


@pytest.mark.parametrize("delays, expected", [([2708.3, 1837.6], 190 / 170), ([2708.4, 1837.6], 190 / 100),
                                               ([2708.3, 1837.4], 190 / 170)])
def test_fine_ratio_window_edges(delays, expected):
    spacings = [spacings_with(170.0), spacings_with(100.0)]
    assert measure.fine_ratio(190.0, delays, spacings) == pytest.approx(expected)


@pytest.mark.parametrize("fine_range, delays, spacings", [
    (190.0, [1500.0, 3000.0], [spacings_with(100.0), spacings_with(100.0)]),
    (190.0, [2000.0, 2300.0], [spacings_with(100.0)]),
    (0.0, [2000.0], [spacings_with(100.0)]),
    (190.0, [2000.0], [[]]),
])
def test_fine_ratio_bad_input_raises(fine_range, delays, spacings):
    with pytest.raises(MeasureError):
        measure.fine_ratio(fine_range, delays, spacings)


# steps of 8 ps up to code 16 and 16 ps above, a 135 ps coarse step
UNEVEN = np.concatenate([8.0 * np.arange(17), 128.0 + 16.0 * np.arange(1, 16)])


def test_swap_error_linear_line_is_exact():
    result = measure.swap_error(9.0 * np.arange(32), 135.0)
    assert result == (0.0, 15, 15)


def test_swap_error_rounds_ratio():
    result = measure.swap_error(9.0 * np.arange(32), 140.0)
    assert result.ratio_low == result.ratio_high == 16
    assert result.worst == pytest.approx(4.0)


@pytest.mark.parametrize("delays", [UNEVEN, UNEVEN[-1] - UNEVEN[::-1]], ids=["slow_first", "fast_first"])
def test_swap_error_uneven_line_in_both_orders(delays):
    # R = 16 found near code 0 lands a swap up from 31 at code 15, and the fine cell gives back 248 ps
    result = measure.swap_error(delays, 135.0)
    assert (result.ratio_low, result.ratio_high) == (8, 16)
    assert result.worst == pytest.approx(113.0)


@pytest.mark.parametrize("delays, coarse", [(9.0 * np.arange(32), 300.0), (9.0 * np.arange(31), 135.0),
                                            (np.r_[9.0 * np.arange(31), 0.0], 135.0),
                                            (9.0 * np.arange(32), -135.0)])
def test_swap_error_bad_input_raises(delays, coarse):
    with pytest.raises(MeasureError):
        measure.swap_error(delays, coarse)


# Edge spacing

def spaced(spacings, first=900.0):
    return first + np.concatenate([[0.0], np.cumsum(spacings)])


def test_edge_spacing_even_set_is_zero():
    found = measure.edge_spacing(spaced(np.full(15, 137.0)))
    assert found.dev_max == pytest.approx(0.0, abs=1e-9)
    assert found.mean == pytest.approx(137.0)


def test_edge_spacing_one_wide_spacing():
    # 15 ps on one spacing lifts the mean by 1 ps, so the deviation is 14
    spacings = np.full(15, 137.0)
    spacings[5] += 15.0
    found = measure.edge_spacing(spaced(spacings))
    assert found.mean == pytest.approx(138.0)
    assert found.dev_max == pytest.approx(14.0)
    assert found.worst == 5


def test_edge_spacing_one_inner_edge_moved():
    # a later tap 8 widens spacing 7 and narrows spacing 8, and the mean stays
    delays = spaced(np.full(15, 137.0))
    delays[7] += 9.0
    found = measure.edge_spacing(delays)
    assert found.mean == pytest.approx(137.0)
    assert found.dev_max == pytest.approx(9.0)
    assert found.worst in (6, 7)


def test_edge_spacing_last_edge_moved():
    # the last spacing takes the whole shift and the mean a fifteenth of it
    delays = spaced(np.full(15, 137.0))
    delays[15] -= 15.0
    found = measure.edge_spacing(delays)
    assert found.dev_max == pytest.approx(14.0)
    assert found.mean == pytest.approx(136.0)
    assert found.worst == 14


@pytest.mark.parametrize("first, second", [(2, 11), (11, 2)])
def test_edge_spacing_picks_the_larger_deviation(first, second):
    # +12 and -7 on two spacings, either way round: the mean rises by a third
    spacings = np.full(15, 137.0)
    spacings[first] += 12.0
    spacings[second] -= 7.0
    found = measure.edge_spacing(spaced(spacings))
    assert found.mean == pytest.approx(137.0 + 5.0 / 15)
    assert found.dev_max == pytest.approx(12.0 - 5.0 / 15)
    assert found.worst == first


@pytest.mark.parametrize("delays", [
    spaced(np.full(14, 137.0)),
    spaced(np.full(16, 137.0)),
    np.where(np.arange(16) == 9, 900.0 + 137.0 * 7, spaced(np.full(15, 137.0))),
    np.where(np.arange(16) == 4, 900.0 + 137.0 * 4, spaced(np.full(15, 137.0)))[::-1],
    np.where(np.arange(16) == 3, np.nan, spaced(np.full(15, 137.0))),
    ["900"] * 15 + ["late"],
    None,
])
def test_edge_spacing_bad_input_raises(delays):
    with pytest.raises(MeasureError):
        measure.edge_spacing(delays)


def launch_case(path=700.0, tau=137.0, count=16):
    launches = 500.0 + T * np.arange(count)
    arrivals = launches + 150.0 + tau * np.arange(count)
    return launches, arrivals, arrivals + path


def test_tap_launch_delays_pair_each_tap_with_its_edge():
    launches, arrivals, edges = launch_case()
    # CLK360 edges from the warm-up come before the first tap and are skipped
    edges = np.concatenate([[edges[0] - 2 * T, edges[0] - T], edges])
    delays = measure.tap_launch_delays(launches, arrivals, edges, T)
    np.testing.assert_allclose(delays, 850.0 + 137.0 * np.arange(16), atol=1e-9)
    assert measure.edge_spacing(delays).dev_max == pytest.approx(0.0, abs=1e-9)


def test_tap_launch_delays_past_a_period():
    # taps past one period still pair with the edge after their own arrival
    launches, arrivals, edges = launch_case(path=1200.0)
    delays = measure.tap_launch_delays(launches, arrivals, edges, T)
    assert delays[-1] == pytest.approx(150.0 + 15 * 137.0 + 1200.0)


def test_tap_launch_delays_missing_edge_raises():
    launches, arrivals, edges = launch_case()
    with pytest.raises(MeasureError):
        measure.tap_launch_delays(launches, arrivals, np.delete(edges, 6), T)


def test_tap_launch_delays_extra_edge_raises():
    launches, arrivals, edges = launch_case()
    with pytest.raises(MeasureError):
        measure.tap_launch_delays(launches, arrivals, np.sort(np.append(edges, edges[6] + T / 2)), T)


def test_tap_launch_delays_last_edge_missing_raises():
    launches, arrivals, edges = launch_case()
    with pytest.raises(MeasureError):
        measure.tap_launch_delays(launches, arrivals, edges[:-1], T)


@pytest.mark.parametrize("change", ["short", "early", "unsorted", "period", "nan"])
def test_tap_launch_delays_bad_input_raises(change):
    launches, arrivals, edges = launch_case()
    period = T
    if change == "short":
        arrivals = arrivals[:-1]
    elif change == "early":
        arrivals = launches - 10.0
    elif change == "unsorted":
        edges = edges[::-1]
    elif change == "period":
        period = -T
    else:
        edges = np.where(np.arange(16) == 2, np.nan, edges)
    with pytest.raises(MeasureError):
        measure.tap_launch_delays(launches, arrivals, edges, period)


@pytest.mark.parametrize("values, expected", [
    (spaced(np.full(15, 137.0)), 0.0),
    (60.0 + np.where(np.arange(16) == 4, 6.0, 0.0), 6.0),
    (60.0 - np.where(np.arange(16) == 15, 7.5, 0.0), 7.0),
])
def test_spacing_deviation(values, expected):
    assert measure.spacing_deviation(values) == pytest.approx(expected)


@pytest.mark.parametrize("values", [[60.0, 61.0], [60.0, np.nan, 61.0], "abc"])
def test_spacing_deviation_bad_input_raises(values):
    with pytest.raises(MeasureError):
        measure.spacing_deviation(values)


@pytest.mark.parametrize("start, stop, expected", [(1300.0, 1400.0, 300.0), (1100.0, 1150.0, 100.0),
                                                   (1500.0, 1820.0, 80.0), (1800.0, 1850.0, 50.0)])
def test_high_margin(start, stop, expected):
    # high from 1000 to 1900, low from 1900 to 2876
    assert measure.high_margin([1000.0, 2876.0], [1900.0], start, stop) == pytest.approx(expected)


@pytest.mark.parametrize("start, stop", [(950.0, 1100.0), (1800.0, 1950.0), (2000.0, 2100.0), (3000.0, 3100.0),
                                         (1400.0, 1300.0), (500.0, 600.0)])
def test_high_margin_outside_a_high_pulse_raises(start, stop):
    with pytest.raises(MeasureError):
        measure.high_margin([1000.0, 2876.0], [1900.0], start, stop)


def test_high_margin_garbled_raises():
    with pytest.raises(MeasureError):
        measure.high_margin([1000.0, "x"], [1900.0], 1300.0, 1400.0)
