"""One run of the delay path that gives the tables the swap bench presets from."""

import numpy as np

from burtap import measure
from benches import core
from benches.characterize import BAND_THRESHOLD, BANDS, PathTables, _edge_after, _run, _tap_times

WARMUP_CYCLES = 4
HOLD_CYCLES = 3
# Tap 1 keeps the path through the multiplexer and fine cell well under one period on every band, so the
# edge read for a fine code has left the fine cell before the next code arrives.
SELECT = 0


def path_times(time, columns, vdd, rx_edge, taps):
    """RX_CLK to CLK360 rising through the selected tap, and falling for the falling edge that follows."""
    out = measure.crossings(time, columns["clk360"], vdd / 2, "rise", 0.02 * vdd)
    out_fall = measure.crossings(time, columns["clk360"], vdd / 2, "fall", 0.02 * vdd)
    rx_fall = measure.crossings(time, columns["rx_clk"], vdd / 2, "fall", 0.02 * vdd)
    rise = _edge_after(out, rx_edge + taps[SELECT]) - rx_edge
    fall = _edge_after(rx_fall, rx_edge)
    if out_fall.size == 0:
        raise measure.MeasureError("CLK360 never falls")
    nearest = out_fall[np.argmin(np.abs(out_fall - fall - rise))]
    return rise, float(nearest - fall)


def measure_tables(setting, frequency_mhz, codes, max_step_ps, options, every_band=False):
    """Every band at fine code 0, stepped upward, then the fine codes on band 7, in one run.

    The fine delays over code 0 come from band 7 and are added to the code-0 path of the band the search
    picks. The fine cell sits behind the tap buffer and the multiplexer, which hand it the same edge on
    every band. With every_band, a list follows: the tables of the band the search picks, then those of
    each longer band read before the next was set.
    """
    codes = np.asarray(codes)
    if codes.size < 2 or codes[0] != 0 or np.any(np.diff(codes) <= 0):
        raise measure.MeasureError(f"fine codes must rise from 0, got {codes.tolist()}")
    period = core.period_ps(frequency_mhz)
    hold = HOLD_CYCLES * period
    start = WARMUP_CYCLES * period
    bands = [(0, 0)] + [(start + band * hold, band) for band in range(1, BANDS)]
    fine = [(0, 0)] + [(start + (BANDS - 1 + index) * hold, int(code)) for index, code in enumerate(codes) if index]
    stop = start + (BANDS - 1 + codes.size) * hold + 2 * period
    period, time, columns, rx = _run(setting, "path", frequency_mhz, bands, [(0, SELECT)], fine, stop,
                                     max_step_ps, options)

    # bands at code 0
    band_taps, line_long, rises, falls, edges = [], [], [], [], []
    for band in range(BANDS):
        edge = _edge_after(rx, start + band * hold + 0.5 * period)
        edges.append(edge)
        taps = _tap_times(time, columns, edge, setting.vdd)
        rise, fall = path_times(time, columns, setting.vdd, edge, taps)
        band_taps.append(taps)
        rises.append(rise)
        falls.append(fall)
        sample = np.searchsorted(time, start + (band + 1) * hold - 0.1 * period)
        line_long.append(int(columns["line_long"][min(sample, len(time) - 1)] > setting.vdd / 2))
    band_taps = np.array(band_taps)
    long_enough = np.flatnonzero(band_taps[:, 15] >= BAND_THRESHOLD * period)
    if long_enough.size == 0:
        raise measure.MeasureError(f"no band reaches {BAND_THRESHOLD}T; longest {band_taps[:, 15].max():.0f} ps")
    band = int(long_enough[0])

    # bands above the picked one go unused, and may still be in the line when the next band is set at ss
    late = np.flatnonzero(np.array(edges) + band_taps[:, 15] > start + (np.arange(BANDS) + 1) * hold)
    if late.size and late[0] <= band:
        raise measure.MeasureError(f"band {late[0]} reaches TAP16 after the next band is set, so the band the "
                                   f"search picks is not known")

    # fine codes on band 7, the first being the band's own reading
    fine_rise, fine_fall = [rises[-1]], [falls[-1]]
    for index in range(1, codes.size):
        edge = _edge_after(rx, start + (BANDS - 1 + index) * hold + 0.5 * period)
        rise, fall = path_times(time, columns, setting.vdd, edge, _tap_times(time, columns, edge, setting.vdd))
        fine_rise.append(rise)
        fine_fall.append(fall)
    fine_rise, fine_fall = np.array(fine_rise), np.array(fine_fall)

    def tables(picked):
        return PathTables(period, band_taps[:, 15], band_taps, np.array(line_long), picked, SELECT, codes,
                          rises[picked] + fine_rise - fine_rise[0], falls[picked] + fine_fall - fine_fall[0])

    if not every_band:
        return tables(band)
    last = int(late[0]) - 1 if late.size else BANDS - 1
    return [tables(picked) for picked in range(band, last + 1)]
