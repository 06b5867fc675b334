"""Known-answer cases for the path tables that the swap bench presets from."""

import numpy as np
import pytest

from benches.characterize import PathTables
from burtap import measure

# steps of 8 ps up to code 16 and 16 ps above, taps 135 ps apart
UNEVEN = np.concatenate([8.0 * np.arange(17), 128.0 + 16.0 * np.arange(1, 16)])
TAPS = 135.0 * np.arange(16)


def tables(delays, fall_shift=0.0):
    return PathTables(1876.0, np.full(8, TAPS[15]), np.tile(TAPS, (8, 1)), np.zeros(8), 0, 9,
                      np.arange(32), 500.0 + delays, 500.0 + delays + fall_shift)


@pytest.mark.parametrize("fine, ratio", [(2, 15), (20, 8), (30, 8), (0, 16)])
def test_calibrated_ratio_follows_the_curve(fine, ratio):
    assert tables(UNEVEN).calibrated_ratio(5, fine) == ratio


def test_calibrated_ratio_on_a_straight_line():
    line = tables(9.0 * np.arange(32))
    assert {line.calibrated_ratio(5, fine) for fine in range(32)} == {15}


def test_mean_ratio_differs_from_calibration_on_a_curve():
    assert tables(UNEVEN).ratio(5) == 11


@pytest.mark.parametrize("shift", [12.0, -12.0])
def test_rise_fall_takes_magnitude(shift):
    assert tables(UNEVEN, shift).rise_fall_ps() == pytest.approx(12.0)


def test_swap_presets_pin_both_ends():
    from benches import swap

    # taps 150 ps apart and 9 ps fine steps: R = 17, tap 9 locks at code 22.2 and tap 10 at 5.6
    delays = 9.0 * np.arange(32)
    taps = 150.0 * np.arange(16)
    period = 500.0 + taps[9] + 200.0
    tables = PathTables(period, np.full(8, taps[15]), np.tile(taps, (8, 1)), np.zeros(8), 0, 0,
                        np.arange(32), 500.0 + delays, 500.0 + delays)
    locks = dict(tables.locks())
    assert set(locks) == {9, 10}
    assert locks[9] == pytest.approx(200.0 / 9.0)
    points = swap.presets(tables)
    assert tables.calibrated_ratio(9, locks[9]) == 17
    # up from 31 on the tap below the one whose lock plus R passes 31, down from 0 on the tap above
    assert points["top"] == (8, 31, 17)
    assert points["bottom"] == (11, 0, 17)
    assert points["lock"] == (9, 22, 17)


class Corner:
    def __init__(self, process):
        self.process = process


class Setting:
    vdd = 1.2

    def __init__(self, process):
        self.corner = Corner(process)


def square(time, rises, high):
    """A clock on the time grid with 20 ps ramps, rising at each of rises and high for `high` ps."""
    points, levels = [0.0], [0.0]
    for rise in np.sort(rises):
        points += [rise - 10, rise + 10, rise + high - 10, rise + high + 10]
        levels += [0.0, 1.2, 1.2, 0.0]
    points.append(time[-1] + 1)
    levels.append(0.0)
    return np.interp(time, points, levels)


def band_run(delays, period=1876.0, path=2100.0):
    """A stand-in for the path runs: RX_CLK 300 ps into each cycle, every tap at k/16 of the delay of the
    band set when the wavefront leaves, and CLK360 `path` after RX_CLK."""
    def run(setting, name, frequency, bands, select, fine, stop, max_step, options, written=None):
        time = np.arange(0.0, stop, 2.0)
        rx = 300.0 + period * np.arange(int(stop // period))
        changes = np.array([when for when, _ in bands])
        band = np.array([bands[np.searchsorted(changes, edge, "right") - 1][1] for edge in rx])
        columns = {"rx_clk": square(time, rx, period / 2), "clk360": square(time, rx + path, period / 2),
                   "line_long": np.zeros(time.size)}
        for k in range(1, 17):
            columns[f"tap{k}"] = square(time, rx + k / 16 * np.asarray(delays)[band], period / 2)
        return period, time, columns, rx[rx < stop]
    return run


def test_band_sweep_reads_each_band_before_the_next_is_set(monkeypatch):
    from benches import characterize

    # at ss bands 4 to 6 need a fourth cycle; with three the next band would overtake band 6's wavefront
    delays = np.array([1870.0, 2210.0, 2600.0, 2940.0, 3460.0, 4090.0, 4740.0, 5540.0])
    monkeypatch.setattr(characterize, "_run", band_run(delays))
    monkeypatch.setattr(characterize, "BAND_HOLD_CYCLES", {"ss": characterize.BAND_HOLD_CYCLES["ss"]})
    tables = characterize.characterize(Setting("ss"), codes=np.arange(2))
    assert tables.band_delays == pytest.approx(delays, abs=1.0)
    assert tables.band == 1
    monkeypatch.setattr(characterize, "BAND_HOLD_CYCLES", {"ss": (3,) * 8})
    with pytest.raises(measure.MeasureError, match="band 4 reaches TAP16"):
        characterize.characterize(Setting("ss"), codes=np.arange(2))


def test_band_sweep_takes_the_slow_holds_for_an_unknown_process(monkeypatch):
    from benches import characterize

    found = []

    def run(setting, name, frequency, bands, *rest, **options):
        found.append([when for when, _ in bands])
        raise measure.MeasureError("stop")

    monkeypatch.setattr(characterize, "_run", run)
    with pytest.raises(measure.MeasureError):
        characterize.characterize(Setting("sf"), codes=np.arange(2))
    period = 1e6 / 533.0
    assert np.diff(found[0][1:]) / period == pytest.approx(characterize.BAND_HOLD_CYCLES["ss"][1:-1])


def test_fine_sweep_fails_where_the_read_edge_meets_the_next_code(monkeypatch):
    from benches import characterize

    # a path of 1.6T puts the falling CLK360 edge read for a code past the next code change, 3T after its own
    delays = np.linspace(1300.0, 3600.0, 8)
    monkeypatch.setattr(characterize, "_run", band_run(delays, path=3000.0))
    with pytest.raises(measure.MeasureError, match="fine code 0 is read"):
        characterize.characterize(Setting("tt"), codes=np.arange(2))
    monkeypatch.setattr(characterize, "_run", band_run(delays, path=2400.0))
    assert characterize.characterize(Setting("tt"), codes=np.arange(2)).fine_path == pytest.approx(2400.0, abs=1.0)


def test_band_and_fine_runs_save_what_they_read_at_their_own_steps(monkeypatch):
    from benches import characterize

    calls = []
    fake = band_run(np.linspace(1300.0, 3600.0, 8))

    def run(setting, name, frequency, bands, select, fine, stop, max_step, options, written=None):
        calls.append((name, max_step, written))
        return fake(setting, name, frequency, bands, select, fine, stop, max_step, options)

    monkeypatch.setattr(characterize, "_run", run)
    characterize.characterize(Setting("tt"), codes=np.arange(2))
    taps = [f"tap{k}" for k in range(1, 17)]
    assert calls == [("bands", 10, ["rx_clk", "line_long"] + taps), ("fine", 20, ["rx_clk", "clk360"] + taps)]


class DeckSetting:
    def includes(self, parents=()):
        return "* models and cells\n"


def test_path_deck_saves_and_writes_the_same_nodes():
    from benches import characterize

    text, _ = characterize.path_deck(DeckSetting(), 533.0, [(0, 4)], [(0, 9)], [(0, 16)], 20000.0, 20, "",
                                     probes=["vdd_path", "xpath.vfine"], written=["rx_clk", "clk360"])
    saved = [line.split()[1:] for line in text.splitlines() if line.startswith(".save")]
    written = [line.split()[2:] for line in text.splitlines() if line.startswith("wrdata")]
    assert saved == written == [["v(rx_clk)", "v(clk360)", "v(vdd_path)", "v(xpath.vfine)"]]
    assert ".tran 2p 20000p 0 20p" in text.splitlines()


class BandCheckLine:
    """A stand-in for bandchk.sample: a line of `delay` ps, 1% longer at a period over 3000 ps, whose
    LINE_LONG turns true at `threshold` D/T, or at every D/T for a line that aliases."""

    def __init__(self, threshold, alias=False, delay=1800.0, flips=()):
        self.threshold, self.alias, self.delay, self.flips, self.names = threshold, alias, delay, flips, []

    def __call__(self, setting, band, period, name, previous=True):
        self.names.append(name)
        delay = self.delay * (1.01 if period > 3000.0 else 1.0)
        long = self.alias or delay / period >= self.threshold
        return delay, long != (name in self.flips)


@pytest.mark.parametrize("wanted", [1.057, 1.067, 1.0765])
def test_band_check_threshold_bisects_in_four_runs_from_its_own_start(monkeypatch, wanted):
    from benches import bandchk

    line = BandCheckLine(wanted)
    monkeypatch.setattr(bandchk, "sample", line)
    found = bandchk.threshold(Setting("tt"))
    assert found["threshold_t"] == pytest.approx(wanted, abs=0.0025)
    assert found["alias"] == 0 and found["band"] == 3
    assert line.names == ["start", "step0", "step1", "step2", "step3", "half"]


@pytest.mark.parametrize("wanted", [1.057, 1.067, 1.0765])
@pytest.mark.parametrize("delay", [1780.0, 1800.0, 1830.0])
def test_band_check_threshold_from_a_given_delay_needs_no_start(monkeypatch, wanted, delay):
    from benches import bandchk

    line = BandCheckLine(wanted)
    monkeypatch.setattr(bandchk, "sample", line)
    found = bandchk.threshold(Setting("tt"), delay)
    assert found["threshold_t"] == pytest.approx(wanted, abs=0.0025)
    # a D off by 1.7% costs at most one more run
    assert line.names[0] == "step0" and line.names[-1] == "half"
    assert len(line.names) - 1 == (4 if delay == 1800.0 else pytest.approx(4.5, abs=0.5))


def test_band_check_alias_fails_the_bisection():
    from benches import bandchk

    pytest.MonkeyPatch().setattr(bandchk, "sample", BandCheckLine(1.067, alias=True))
    with pytest.raises(measure.MeasureError, match="threshold is outside"):
        bandchk.threshold(Setting("tt"), 1800.0)


def test_band_check_alias_at_half_a_period_reads_one(monkeypatch):
    from benches import bandchk

    monkeypatch.setattr(bandchk, "sample", BandCheckLine(1.067, flips=("half",)))
    assert bandchk.threshold(Setting("tt"), 1800.0)["alias"] == 1


@pytest.mark.parametrize("wanted", [1.02, 1.12])
def test_band_check_threshold_outside_the_bracket_fails(monkeypatch, wanted):
    from benches import bandchk

    monkeypatch.setattr(bandchk, "sample", BandCheckLine(wanted))
    with pytest.raises(measure.MeasureError, match="threshold is outside"):
        bandchk.threshold(Setting("tt"), 1800.0)


def test_band_check_reading_against_its_bracket_fails(monkeypatch):
    from benches import bandchk

    # long at 1.07T, then long again where a shorter D puts the second run at 1.027T, under the bracket
    readings = iter([(1800.0, True), (1760.0, True)])
    monkeypatch.setattr(bandchk, "sample", lambda setting, band, period, name, previous=True: next(readings))
    with pytest.raises(measure.MeasureError, match="turns more than once"):
        bandchk.threshold(Setting("tt"), 1800.0)
