"""Windows of the swap bench, on logic logs written here."""

import numpy as np
import pytest

from burtap.logiclog import COLUMNS, LogicLog
from burtap.measure import MeasureError
from benches import swap

POINTS = {"lock": (8, 22, 17), "top": (7, 31, 17), "bottom": (11, 0, 17)}
SEGMENTS = (("lock", 0, 8), ("top", 12, 15), ("bottom", 19, 22))


@pytest.fixture(autouse=True)
def schedule(monkeypatch):
    monkeypatch.setattr(swap, "SEGMENTS", SEGMENTS)


def swap_log(lines=30, taken=5, landing=2, swapping=2, skip=None, late=None):
    """A log of the bench's schedule: the first preset in place from the first line and taken at the edge of
    line `taken`, each later preset shown `landing` lines after its event (the top one `late` lines where
    given), and each re-selection `swapping` lines after its own, moving to the neighbour at the same phase."""
    coarse = np.zeros(lines, dtype=int)
    fine = np.zeros(lines, dtype=int)
    ratio_valid = np.zeros(lines, dtype=int)
    ratio_valid[taken + 1:] = 1
    events = []
    for name, preset_cycle, reselect_cycle in SEGMENTS:
        tap, code, ratio = POINTS[name]
        events += [(preset_cycle, "preset", ["2", str(tap), str(code), str(ratio)]), (reselect_cycle, "reselect", [])]
        landed = 0 if preset_cycle == 0 else preset_cycle + (late if name == "top" and late else landing)
        coarse[landed:], fine[landed:] = tap, code
        if name != skip:
            after = tap + 1 if code >= ratio else tap - 1
            coarse[reselect_cycle + swapping:] = after
            fine[reselect_cycle + swapping:] = code - ratio if after > tap else code + ratio
    cycles = {name: np.zeros(lines, dtype=int) for name in COLUMNS}
    cycles["cycle"] = np.arange(lines)
    cycles["time_ps"] = 7504.0 * (np.arange(lines) + 1)
    cycles["coarse"], cycles["fine"], cycles["ratio_valid"] = coarse, fine, ratio_valid
    return LogicLog(cycles, events)


def test_windows_follow_the_log():
    # the lock window opens a line after the take shows, the others a line after their preset shows
    assert swap.windows(swap_log(), POINTS) == [(7, 13), (15, 20), (22, 27)]


def test_windows_follow_a_slower_log():
    assert swap.windows(swap_log(lines=33, taken=6, landing=3, swapping=3), POINTS) == [(8, 14), (16, 21), (23, 28)]


@pytest.mark.parametrize("log", [
    swap_log(skip="top"),
    swap_log(lines=27),
    swap_log(late=1),
    swap_log(taken=9),
    swap_log(taken=29),
    swap_log(swapping=4, lines=36),
])
def test_windows_bad_log_raises(log):
    with pytest.raises(MeasureError):
        swap.windows(log, POINTS)


def test_windows_need_every_event():
    log = swap_log()
    with pytest.raises(MeasureError):
        swap.windows(LogicLog(log.cycles, log.events[:-1]), POINTS)


class Tables:
    def __init__(self, band):
        self.band = band


def fake_presets(serving):
    def presets(tables):
        if tables.band not in serving:
            raise MeasureError(f"no lock lies in the overlap for an up swap on band {tables.band}")
        return {"lock": (tables.band, 20, 17)}
    return presets


@pytest.mark.parametrize("serving, picked", [({2, 3}, 2), ({3}, 3), ({4}, 4)])
def test_pick_band_takes_the_first_that_serves(monkeypatch, serving, picked):
    monkeypatch.setattr(swap, "presets", fake_presets(serving))
    tables, points = swap.pick_band([Tables(2), Tables(3), Tables(4)])
    assert tables.band == picked
    assert points["lock"][0] == picked


def test_pick_band_with_none_serving_raises(monkeypatch):
    monkeypatch.setattr(swap, "presets", fake_presets(set()))
    with pytest.raises(MeasureError, match="band 2.*band 3"):
        swap.pick_band([Tables(2), Tables(3)])
    with pytest.raises(MeasureError):
        swap.pick_band([])
