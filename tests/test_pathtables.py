"""Known-answer cases for the path times that the preset tables are read from."""

import numpy as np
import pytest

from burtap.measure import MeasureError
from benches import pathtables

T = 1876.0
VDD = 1.2


def clock(rises, high, stop):
    """A clock on a 1 ps grid with 40 ps ramps, rising at each of rises and high for `high` ps."""
    grid = np.arange(0.0, stop, 1.0)
    times, levels = [0.0], [0.0]
    for rise in rises:
        times += [rise - 20, rise + 20, rise + high - 20, rise + high + 20]
        levels += [0.0, VDD, VDD, 0.0]
    times.append(stop)
    levels.append(0.0)
    return grid, np.interp(grid, times, levels)


@pytest.mark.parametrize("rise_path, fall_path", [(1300.0, 1250.0), (1250.0, 1300.0)])
def test_path_times(rise_path, fall_path):
    rx = 500.0 + T * np.arange(4)
    time, rx_clk = clock(rx, T / 2, 8000.0)
    high = T / 2 + fall_path - rise_path
    _, clk360 = clock(rx[:3] + rise_path, high, 8000.0)
    taps = np.full(16, 200.0)
    rise, fall = pathtables.path_times(time, {"rx_clk": rx_clk, "clk360": clk360}, VDD, rx[0], taps)
    assert rise == pytest.approx(rise_path, abs=0.5)
    assert fall == pytest.approx(fall_path, abs=0.5)


def test_path_times_take_the_edge_after_the_tap():
    rx = 500.0 + T * np.arange(4)
    time, rx_clk = clock(rx, T / 2, 8000.0)
    _, clk360 = clock(rx[:3] + 300.0, T / 2, 8000.0)
    taps = np.full(16, 400.0)
    rise, _ = pathtables.path_times(time, {"rx_clk": rx_clk, "clk360": clk360}, VDD, rx[0], taps)
    assert rise == pytest.approx(T + 300.0, abs=0.5)


def test_path_times_without_clk360_raise():
    rx = 500.0 + T * np.arange(4)
    time, rx_clk = clock(rx, T / 2, 8000.0)
    with pytest.raises(MeasureError):
        pathtables.path_times(time, {"rx_clk": rx_clk, "clk360": np.zeros_like(rx_clk)}, VDD, rx[0],
                              np.full(16, 200.0))


def test_codes_must_rise_from_zero():
    with pytest.raises(MeasureError):
        pathtables.measure_tables(None, 533.0, [4, 8], 20, "")
    with pytest.raises(MeasureError):
        pathtables.measure_tables(None, 533.0, [0, 16, 8], 20, "")


def test_picked_band_read_before_the_next_is_set(monkeypatch):
    from test_characterize import band_run

    # bands 4 to 6 are overtaken as at ss, but the search picks band 1, read well inside its three cycles
    delays = np.array([1870.0, 2210.0, 2600.0, 2940.0, 3460.0, 4090.0, 4740.0, 5540.0])
    monkeypatch.setattr(pathtables, "_run", band_run(delays))
    setting = type("Setting", (), {"vdd": VDD})()
    tables = pathtables.measure_tables(setting, 533.0, [0, 16], 20, "")
    assert tables.band == 1
    assert tables.band_delays[:2] == pytest.approx(delays[:2], abs=1.0)


def test_picked_band_overtaken_fails(monkeypatch):
    from test_characterize import band_run

    # band 1 at 1.92T is the first long enough, and the next band is set before its wavefront reaches TAP16
    delays = np.array([1700.0, 3600.0, 3700.0, 4000.0, 4300.0, 4600.0, 4900.0, 5200.0])
    monkeypatch.setattr(pathtables, "_run", band_run(delays))
    setting = type("Setting", (), {"vdd": VDD})()
    with pytest.raises(MeasureError, match="band 1 reaches TAP16"):
        pathtables.measure_tables(setting, 533.0, [0, 16], 20, "")


def test_every_band_stops_before_the_first_overtaken(monkeypatch):
    from test_characterize import band_run

    # the search picks band 1, and band 4 is overtaken as at ss, so bands 1 to 3 come back in order
    delays = np.array([1870.0, 2210.0, 2600.0, 2940.0, 3460.0, 4090.0, 4740.0, 5540.0])
    monkeypatch.setattr(pathtables, "_run", band_run(delays))
    setting = type("Setting", (), {"vdd": VDD})()
    found = pathtables.measure_tables(setting, 533.0, [0, 16], 20, "", every_band=True)
    assert [tables.band for tables in found] == [1, 2, 3]
    assert [tables.band_taps[tables.band, 15] for tables in found] == pytest.approx(delays[1:4], abs=1.0)
