"""Known-answer cases for the supply ripple measurement and the ripple bench's held codes and source."""

import re

import numpy as np
import pytest

from benches import ripple
from benches.characterize import PathTables
from burtap import measure
from burtap.measure import MeasureError

# 50 MHz ripple against a 1875 ps period: successive edges step 3/32 of a ripple cycle, so every 32nd of the
# cycle is sampled and the crests at 1/4 and 3/4 are hit exactly
T = 1875.0
RIPPLE_PS = 20000.0
VDD = 1.2
FIRST = 200.0


def launches(cycles=64):
    return FIRST + T * np.arange(cycles)


def modulated(launch, delay, amplitude):
    return launch + delay + amplitude * np.sin(2 * np.pi * (launch - FIRST) / RIPPLE_PS)


# Edge pairing

@pytest.mark.parametrize("amplitude", [3.0, 6.0, 12.0])
def test_sine_modulation_gives_twice_its_amplitude(amplitude):
    # two whole ripple cycles, so the sine averages out
    rx = launches(65)
    launch, delays = measure.launch_delays(modulated(rx[:-1], T + 40.0, amplitude), rx, T, T)
    assert np.ptp(delays) == pytest.approx(2 * amplitude, abs=1e-9)
    np.testing.assert_allclose(launch, rx[:-1])
    assert np.mean(delays) == pytest.approx(T + 40.0, abs=1e-9)


@pytest.mark.parametrize("delay", [T + 40.0, T - 40.0])
def test_delay_is_clk360_less_the_edge_a_period_earlier(delay):
    rx = launches(12)
    _, delays = measure.launch_delays(rx[:-1] + delay, rx, T, T)
    np.testing.assert_allclose(delays, delay, atol=1e-9)


def test_short_path_pairs_with_the_edge_nominal_before():
    rx = launches(12)
    launch, delays = measure.launch_delays(rx[1:] + 300.0, rx, T, 300.0)
    np.testing.assert_allclose(launch, rx[1:])
    np.testing.assert_allclose(delays, 300.0, atol=1e-9)


def test_swapped_clocks_raise():
    rx = launches(12)
    out = rx[:-1] + T + 40.0
    with pytest.raises(MeasureError):
        measure.launch_delays(rx[1:], out, T, T)


@pytest.mark.parametrize("case", ["missing", "extra", "nan", "backwards", "picoseconds_as_seconds", "empty",
                                  "far", "no_nominal"])
def test_launch_delays_bad_input_raises(case):
    rx = launches(12)
    out = rx[:-1] + T + 40.0
    period, nominal = T, T
    if case == "missing":
        out = np.delete(out, 5)
    elif case == "extra":
        out = np.sort(np.append(out, out[5] + T / 2))
    elif case == "nan":
        out[3] = np.nan
    elif case == "backwards":
        out = out[::-1]
    elif case == "picoseconds_as_seconds":
        period = T * 1e-12
    elif case == "empty":
        out = np.array([])
    elif case == "far":
        out[4] += T / 3
    elif case == "no_nominal":
        nominal = 0.0
    with pytest.raises(MeasureError):
        measure.launch_delays(out, rx, period, nominal)


# Waveforms

def square(edges_up, edges_down, stop, ramp=40.0):
    """A clock on a 1 ps grid with linear ramps centred on its rising and falling edge times."""
    marks = sorted([(time, VDD) for time in edges_up] + [(time, 0.0) for time in edges_down])
    times, levels = [0.0], [0.0]
    for centre, level in marks:
        times += [centre - ramp / 2, centre + ramp / 2]
        levels += [levels[-1], level]
    grid = np.arange(0.0, stop, 1.0)
    return grid, np.interp(grid, times + [stop], levels + [levels[-1]])


def clocks(rise_amplitude, fall_amplitude, cycles=64, delay=T + 40.0):
    """RX_CLK, and CLK360 whose rising and falling edges carry sines of their own amplitude."""
    rx = launches(cycles)
    stop = rx[-1] + 3 * T
    time, rx_clk = square(rx, rx + T / 2, stop)
    rises = modulated(rx, delay, rise_amplitude)
    falls = modulated(rx + T / 2, delay, fall_amplitude)
    _, clk360 = square(rises, falls, stop)
    return time, rx_clk, clk360


@pytest.mark.parametrize("rise, fall", [(6.0, 30.0), (30.0, 6.0)])
def test_path_ripple_reads_rising_edges_only(rise, fall):
    time, rx_clk, clk360 = clocks(rise, fall)
    found = measure.path_ripple(time, rx_clk, clk360, VDD, T, T, FIRST, FIRST + 63 * T)
    assert found.pp == pytest.approx(2 * rise, abs=1e-6)
    assert found.cycles == 64
    assert found.mean == pytest.approx(T + 40.0, abs=0.5)


def test_path_ripple_window_takes_the_edges_launched_inside():
    time, rx_clk, clk360 = clocks(6.0, 6.0)
    # launches 0 to 4 step 0, 3/32, 6/32, 9/32 and 12/32 of a ripple cycle, whose largest sine is at 9/32
    found = measure.path_ripple(time, rx_clk, clk360, VDD, T, T, FIRST - 1.0, FIRST + 4 * T + 1.0)
    phases = 2 * np.pi * np.arange(5) * 3 / 32
    assert found.cycles == 5
    assert found.pp == pytest.approx(6.0 * np.ptp(np.sin(phases)), abs=1e-6)


def test_path_ripple_ignores_edges_before_the_window():
    time, rx_clk, clk360 = clocks(6.0, 6.0)
    clk360 = np.where((time > 100.0) & (time < 400.0), VDD, clk360)
    found = measure.path_ripple(time, rx_clk, clk360, VDD, T, T, FIRST + 10 * T, FIRST + 20 * T)
    assert found.cycles == 11


def test_path_ripple_run_too_short_raises():
    time, rx_clk, clk360 = clocks(6.0, 6.0)
    keep = time < FIRST + 62 * T
    with pytest.raises(MeasureError):
        measure.path_ripple(time[keep], rx_clk[keep], clk360[keep], VDD, T, T, FIRST, FIRST + 63 * T)


@pytest.mark.parametrize("case", ["flat", "nan", "short_time", "vdd", "window"])
def test_path_ripple_bad_input_raises(case):
    time, rx_clk, clk360 = clocks(6.0, 6.0, cycles=16)
    vdd, start, stop = VDD, FIRST, FIRST + 10 * T
    if case == "flat":
        clk360 = np.zeros_like(clk360)
    elif case == "nan":
        clk360[5000] = np.nan
    elif case == "short_time":
        time = time[:-1]
    elif case == "vdd":
        vdd = -VDD
    elif case == "window":
        start, stop = stop, start
    with pytest.raises(MeasureError):
        measure.path_ripple(time, rx_clk, clk360, vdd, T, T, start, stop)


# Held codes and the ripple source

def tables(period):
    # taps 150 ps apart and 9 ps fine steps from a 500 ps fixed path
    taps = 150.0 * np.arange(16)
    delays = 9.0 * np.arange(32)
    return PathTables(period, np.full(8, taps[15]), np.tile(taps, (8, 1)), np.zeros(8), 3, 0,
                      np.arange(32), 500.0 + delays, 500.0 + delays)


@pytest.mark.parametrize("over_tap9, coarse, code", [
    (200.0, 9, 22),   # tap 9 locks at 22.2 and tap 10 at 5.6
    (100.0, 9, 11),   # tap 8 locks at 27.8 and tap 9 at 11.1
    (60.0, 8, 23),    # tap 8 locks at 23.3 and tap 9 at 6.7
])
def test_hold_point_takes_the_lock_nearest_the_middle_code(over_tap9, coarse, code):
    period = 500.0 + 1350.0 + over_tap9
    band, found_coarse, found_code, path = ripple.hold_point(tables(period))
    assert (band, found_coarse, found_code) == (3, coarse, code)
    assert path == pytest.approx(500.0 + 150.0 * coarse + 9.0 * code)
    assert abs(path - period) <= 4.5


def test_hold_point_without_a_lock_raises():
    with pytest.raises(MeasureError):
        ripple.hold_point(tables(400.0))


@pytest.mark.parametrize("dac_on_ripple, dac_node", [(True, "vdd_path"), (False, "vdd")])
def test_ripple_source_is_12_mv_pp_at_50_mhz(dac_on_ripple, dac_node):
    source, path_node, dac = ripple.supplies(22500.0, dac_on_ripple)
    words = re.fullmatch(r"vripple vdd_path 0 sin\(\{vdd\} (\S+) (\S+) (\S+)\)\n", source).groups()
    amplitude, frequency, delay = (float(word) for word in words)
    assert 2 * amplitude == pytest.approx(0.012)
    assert frequency == pytest.approx(50e6)
    assert delay == pytest.approx(22.5e-9)
    assert (path_node, dac) == ("vdd_path", dac_node)


# Cycle means

def test_cycle_means_of_a_sine_on_a_coarse_grid():
    # a kick at the clock period averages out, and a 50 MHz sine on top of it is read per cycle
    time = np.arange(0.0, 20 * T, 7.0)
    ramp = 0.5 + 0.05 * np.cos(2 * np.pi * time / T)
    sine = 0.006 * np.sin(2 * np.pi * time / RIPPLE_PS)
    means = measure.cycle_means(time, ramp + sine, 0.0, T, 16)
    centres = (np.arange(16) + 0.5) * T
    expected = 0.5 + 0.006 * np.sin(2 * np.pi * centres / RIPPLE_PS) * np.sinc(T / RIPPLE_PS)
    np.testing.assert_allclose(means, expected, atol=2e-5)


def test_cycle_means_of_a_step_split_between_samples():
    time = np.array([0.0, 10.0, 20.0, 30.0])
    values = np.array([0.0, 0.0, 2.0, 2.0])
    np.testing.assert_allclose(measure.cycle_means(time, values, 5.0, 10.0, 2), [0.25, 1.75])


@pytest.mark.parametrize("start, period, cycles", [(0.0, T, 40), (-1.0, T, 2), (0.0, 0.0, 2), (0.0, T, 0)])
def test_cycle_means_bad_input_raises(start, period, cycles):
    time = np.arange(0.0, 20 * T, 7.0)
    with pytest.raises(MeasureError):
        measure.cycle_means(time, np.ones(time.size), start, period, cycles)


# Path level for the by-hand runs

def test_split_path_with_the_dac_alone_is_the_path_level():
    from burtap import kit

    assert ripple.split_path(["dac"]) == (kit.ROOT / "cells" / "path.spice").read_text()


def test_split_path_moves_only_the_named_blocks():
    pins = re.findall(r" (VDD|VDD_DAC) VSS (\w+)", ripple.split_path(["line", "fine"]))
    moved = [cell for pin, cell in pins if pin == "VDD_DAC"]
    kept = [cell for pin, cell in pins if pin == "VDD"]
    assert sorted(moved) == ["dline", "fine"]
    assert sorted(set(kept)) == ["dac", "mux16", "tapbuf"]
    assert kept.count("tapbuf") == 16
