"""Known-answer cases for the measurement code of the model's tables."""

import numpy as np
import pytest

from burtap.measure import MeasureError
from model import characterize


def test_offset_is_the_middle_of_the_turn():
    skews = np.array([-20.0, -10.0, -4.0, -3.5, -3.0, 5.0])
    early = np.array([True, True, True, True, False, False])
    offset, metastable, bracket = characterize.offset_from(skews, early)
    assert offset == pytest.approx(-3.25)
    assert (metastable, bracket) == (0.0, pytest.approx(0.5))


@pytest.mark.parametrize("early, moved", [(True, 3.0), (False, -3.0)])
def test_uniform_ramp_slides_toward_the_turn(early, moved):
    # a 2.5 ps ramp in 0.5 ps steps moves by its 3 ps pitch, up while CLK360 reads early everywhere
    wanted = np.arange(-6.0, -3.4, 0.5)
    slid = characterize.slid_ramp(wanted, np.full(wanted.size, early))
    assert slid == pytest.approx(wanted + moved)


@pytest.mark.parametrize("turn, offset, ramps", [(-105.3, -105.25, 1), (-111.1, -111.25, 2), (-110.8, -110.75, 2),
                                                (-100.2, -100.25, 2)])
def test_offset_from_ramps_either_side_of_a_turn(monkeypatch, turn, offset, ramps):
    # the sweep brackets -110 to -101 ps, so the first ramp runs from -110.5 to -100.5 in 0.5 ps steps; a turn
    # outside it is read from the ramp slid toward it and the first together
    runs = []

    def ramp(setting, name, wanted, sweep, frequency):
        runs.append(wanted[0])
        return np.asarray(wanted), np.asarray(wanted) < turn

    monkeypatch.setattr(characterize, "_ramp", ramp)
    sweep = characterize.Sweep(np.array([-120.0, -110.0, -101.0, -90.0]), np.array([True, True, False, False]),
                               0.0, 0, np.zeros(0), 0, 1876.0)
    assert characterize.measure_offset(None, sweep)[0] == pytest.approx(offset)
    assert len(runs) == ramps


@pytest.mark.parametrize("decisions", [[True, True, False], []])
def test_ramp_with_a_turn_or_no_decision_does_not_slide(decisions):
    with pytest.raises(MeasureError):
        characterize.slid_ramp(np.arange(len(decisions), dtype=float), decisions)


def test_offset_reads_skews_in_any_order():
    skews = np.array([5.0, -3.0, -20.0, -3.5])
    early = np.array([False, False, True, True])
    assert characterize.offset_from(skews, early)[0] == pytest.approx(-3.25)


def test_a_swapped_sense_fails():
    skews = np.array([-10.0, -5.0, 5.0, 10.0])
    with pytest.raises(MeasureError):
        characterize.offset_from(skews, np.array([False, False, True, True]))


def test_a_stray_reading_far_from_the_turn_is_left_out():
    skews = np.arange(-60.0, 40.1, 4.0)
    early = skews < -10.0
    early[0] = False
    offset, metastable, _ = characterize.offset_from(skews, early)
    assert offset == pytest.approx(-10.0)
    assert metastable == 0.0


def test_mixed_decisions_give_the_window():
    skews = np.arange(-3.0, 3.1, 0.5)
    early = skews < -1.0
    early[np.flatnonzero(skews == 0.5)] = True
    offset, metastable, _ = characterize.offset_from(skews, early)
    # early up to -1.5 ps and again at 0.5 ps, late from -1 ps: the turn fits best at -1.25 ps
    assert metastable == pytest.approx(1.5)
    assert offset == pytest.approx(-1.25)


@pytest.mark.parametrize("early", [np.ones(5, dtype=bool), np.zeros(5, dtype=bool)])
def test_no_turn_fails(early):
    with pytest.raises(MeasureError):
        characterize.offset_from(np.arange(5.0), early)


def square(time, rises, period, vdd=1.2, edge=20.0):
    """A clock with rising edges at rises and falling edges half a period later."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - period / 2) / edge + 0.5, 0, 1)
    return vdd * wave


def test_tap_times_follow_the_wavefront_past_a_period():
    period = 1000.0
    time = np.arange(0.0, 6000.0, 1.0)
    launches = np.array([500.0, 1500.0, 2500.0, 3500.0])
    waves = {"rx_clk": square(time, launches, period)}
    spacing = 90.0
    for k in range(1, 17):
        waves[f"tap{k}"] = square(time, launches + k * spacing, period)
    taps = characterize.tap_times(time, waves, 1.2, 1000.0)
    # TAP12 and later lie past the next RX_CLK edge and still belong to this wavefront
    assert taps == pytest.approx(spacing * np.arange(1, 17), abs=0.5)


def test_tap_times_without_an_edge_fail():
    time = np.arange(0.0, 3000.0, 1.0)
    waves = {"rx_clk": square(time, [500.0], 1000.0)}
    waves.update({f"tap{k}": np.zeros_like(time) for k in range(1, 17)})
    with pytest.raises(MeasureError):
        characterize.tap_times(time, waves, 1.2, 0.0)


def test_lock_codes_pick_the_last_early_tap():
    taps = np.array([[100.0 * (k + 1) + band for k in range(16)] for band in range(8)])
    fine = np.arange(32) * 10.0
    period = 1150.0
    # 16 tau = 1600 to 1615 ps: band nearest 1.15T = 1322 ps... all bands lie near 1.4T, band 0 nearest
    band, coarse, code = characterize.lock_codes(taps, 300.0, fine, period)
    assert band == 0
    # tap 8 (coarse 7) sits at 800 + 300 = 1100 ps, 50 ps short of T, so code 5
    assert (coarse, code) == (7, 5)


# Band sweep and threshold

def test_band_schedule_reads_each_band_after_its_select_settles():
    rising, schedule, reads, stop = characterize.band_schedule((2, 3, 3, 3, 3, 3, 3, 4), 1000.0, start=100.0,
                                                                warmup=3, settle=1.1)
    assert reads == [3, 5, 8, 11, 14, 17, 20, 23]
    assert schedule[:3] == [(0, 0), (pytest.approx(4000.0), 1), (pytest.approx(7000.0), 2)]
    assert len(rising) == 27 and rising[5] == pytest.approx(5100.0)
    # band 7 set at 22 ns and held 4 cycles
    assert stop == pytest.approx(26000.0)


@pytest.mark.parametrize("holds", [(3,) * 7, (3, 3, 3, 0, 3, 3, 3, 3)])
def test_band_schedule_without_a_hold_for_every_band_fails(holds):
    with pytest.raises(MeasureError):
        characterize.band_schedule(holds, 1000.0)


def test_threshold_is_the_middle_of_the_turn():
    ratios = [1.03, 1.04, 1.05, 1.06, 1.07, 1.08]
    threshold, bracket = characterize.threshold_from(ratios, [False, False, False, True, True, True])
    assert threshold == pytest.approx(1.055)
    assert bracket == pytest.approx(0.01)


def test_threshold_reads_ratios_in_any_order():
    ratios = [1.08, 1.03, 1.06, 1.04]
    assert characterize.threshold_from(ratios, [True, False, True, False])[0] == pytest.approx(1.05)


def test_threshold_takes_one_misfit_and_no_more():
    ratios = np.arange(1.03, 1.115, 0.01)
    long = ratios > 1.065
    long[5] = False
    # cuts at 1.065 and 1.085 fit as well
    assert characterize.threshold_from(ratios, long) == pytest.approx((1.075, 0.03))
    long[2] = True
    with pytest.raises(MeasureError):
        characterize.threshold_from(ratios, long)


@pytest.mark.parametrize("long", [[False] * 4, [True] * 4, [True, True, False, False]])
def test_threshold_outside_the_ratios_or_swapped_fails(long):
    with pytest.raises(MeasureError):
        characterize.threshold_from([1.03, 1.05, 1.07, 1.09], long)


def test_threshold_periods_step_the_ratio():
    periods, first = characterize.threshold_periods(1120.0, warmup=3)
    assert first == 4
    assert periods[:first] == pytest.approx([1120.0 / 1.01] * 4)
    assert 1120.0 / periods[first:first + 9] == pytest.approx(np.arange(1.03, 1.115, 0.01))
    assert periods.size == first + 9 + 2


def pulses(time, rises, falls, vdd=1.2, edge=20.0):
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        wave += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1)
    return vdd * wave


def line_waves(tau, periods, start=100.0, delay=60.0, vdd=1.2):
    """A line of taps tau apart behind RX_CLK, and LINE_LONG as an ideal band check: set 100 ps after each
    TAP1 rise to whether 15 tau exceeded the period before it."""
    rising = start + np.concatenate([[0.0], np.cumsum(periods)])
    falls = rising + np.append(periods, periods[-1]) / 2
    time = np.arange(0.0, rising[-1] + 2 * periods[-1], 1.0)
    waves = {"rx_clk": pulses(time, rising + delay, falls + delay, vdd)}
    for k in range(1, 17):
        waves[f"tap{k}"] = pulses(time, rising + delay + k * tau, falls + delay + k * tau, vdd)
    long = np.zeros_like(time)
    tap1 = rising + delay + tau
    for n in range(1, tap1.size):
        long[time >= tap1[n] + 100.0] = vdd if 15 * tau > tap1[n] - tap1[n - 1] else 0.0
    waves["line_long"] = long
    return time, waves, rising


def test_threshold_readings_pair_each_ratio_with_its_sample():
    # D = 16 tau = 1120 ps, so LINE_LONG turns where D/T passes 16/15
    tau = 70.0
    periods, first = characterize.threshold_periods(16 * tau, warmup=3)
    time, waves, rising = line_waves(tau, periods)
    ratios, long = characterize.threshold_readings(time, waves, 1.2, rising, periods, range(first, periods.size - 2))
    assert ratios == pytest.approx(np.arange(1.03, 1.115, 0.01), abs=1e-3)
    assert list(long) == [False] * 4 + [True] * 5
    assert characterize.threshold_from(ratios, long)[0] == pytest.approx(1.065, abs=1e-3)


def test_threshold_readings_without_a_later_tap1_edge_fail():
    periods, first = characterize.threshold_periods(1120.0, warmup=3)
    time, waves, rising = line_waves(70.0, periods)
    with pytest.raises(MeasureError):
        characterize.threshold_readings(time, waves, 1.2, rising, periods, [periods.size - 1])


# Fine sweep and offset ramps

def test_fine_schedule_holds_the_checked_codes_a_cycle_longer():
    reads, changes, settle = characterize.fine_schedule(list(range(32)), warmup=2, hold=2, checks=(8, 16, 24))
    assert reads[:3] == [1, 3, 5]
    assert changes[0] == (1, 1)
    assert reads[8] == 18 and reads[16] == 35 and reads[31] == 66
    assert settle == [(8, 17, 18), (16, 34, 35), (24, 51, 52)]


def test_fine_schedule_holds_changes_of_three_bits_longer_where_asked():
    reads, _, settle = characterize.fine_schedule(list(range(9)), warmup=2, hold=2, slow_hold=3, checks=(8,))
    # 3 to 4 flips three bits and 7 to 8 four
    assert reads == [1, 3, 5, 7, 10, 12, 14, 16, 20]
    assert settle == [(8, 19, 20)]
    assert characterize.fine_schedule(list(range(9)), warmup=2, hold=2, checks=())[0][-1] == 17


def test_fine_schedule_of_a_sample_jumps_to_code_3():
    reads, changes, settle = characterize.fine_schedule(list(characterize.SAMPLE_CODES), warmup=2, hold=2, checks=())
    assert changes[0] == (1, 3)
    assert len(reads) == 27 and reads[-1] == 53
    assert settle == []


def test_source_periods_may_differ_edge_by_edge():
    text = characterize._edges_pwl([100.0, 1100.0], [1000.0, 800.0])
    assert "600.000p {vdd}" in text and "1500.000p {vdd}" in text
    assert "1550.000p 0" in text


def drifting_sweep(held=-5.0, period=1000.0):
    cycles = np.arange(40)
    rx = 2000.0 + period * cycles - 20.0 * 0.5 ** cycles
    return characterize.Sweep(np.zeros(3), np.zeros(3, dtype=bool), held, 10, rx, 10, period)


def test_ramp_edges_follow_the_receiver_settling():
    sweep = drifting_sweep()
    wanted = [0.0, 0.5, 1.0]
    edges = np.array(characterize.ramp_edges(wanted, sweep, warmup=2, start=1850.0))
    # the source edge to CLK360 delay that puts the held cycle at its skew
    path = sweep.held + sweep.rx_edges[10] - (1850.0 + 10 * sweep.period)
    skews = edges + path - sweep.rx_edges[:edges.size]
    assert skews == pytest.approx([0.0, 0.0, 0.0, 0.5, 1.0])
    # the first cycle's RX_CLK edge comes 20 ps early, so its source edge moves 20 ps earlier as well
    assert edges[0] - (1850.0 + sweep.held * -1) == pytest.approx(-20.0 + 20.0 * 0.5 ** 10)


def test_drift_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        drifting_sweep().drift_ps(45)


# Latency

def latency_edges(latency=3, jump=60.0, second_logic=12, period=1000.0):
    """RX_CLK at whole periods, CLK_LOGIC after every fourth edge from edge 4, toggles 20 ps after the
    CLK_LOGIC edges after edges 4 and second_logic, and CLK360 edges that take the first code `latency`
    edges after the first launch and the second after the second."""
    rx = period * np.arange(20) + 10.0
    logic = rx[4::4] + 50.0
    toggles = np.array([rx[4] + 70.0, rx[second_logic] + 70.0])
    skews = np.full(rx.size, 5.0)
    skews[4 + latency:] = -3.0
    skews[second_logic + latency:] += jump
    # the edge that loads the step comes late
    skews[second_logic + latency - 1] += 2.0
    return rx, rx + skews, logic, toggles


@pytest.mark.parametrize("jump", [60.0, -60.0])
def test_latency_counts_from_the_launching_edge(jump):
    rx, out, logic, toggles = latency_edges(jump=jump)
    latency, paths, moved = characterize.latency_from(rx, out, logic, toggles, 1000.0, jump)
    assert latency == 3
    assert moved == 15
    # edges 11 and 12, the last launched before the second toggle
    assert paths == pytest.approx([997.0] * 2)


def test_latency_of_four():
    rx, out, logic, toggles = latency_edges(latency=4)
    assert characterize.latency_from(rx, out, logic, toggles, 1000.0, 60.0)[0] == 4


def test_latency_without_a_moved_edge_fails():
    rx, out, logic, toggles = latency_edges(jump=10.0)
    with pytest.raises(MeasureError):
        characterize.latency_from(rx, out, logic, toggles, 1000.0, 60.0)


def test_latency_with_one_toggle_fails():
    rx, out, logic, toggles = latency_edges()
    with pytest.raises(MeasureError):
        characterize.latency_from(rx, out, logic, toggles[:1], 1000.0, 60.0)


def test_latency_before_the_first_codes_settle_fails():
    # the second toggle follows the first by a single reference cycle, so no settled edge precedes it
    rx, out, logic, toggles = latency_edges(second_logic=8)
    toggles[1] = rx[5] + 70.0
    logic = np.sort(np.append(logic, rx[5] + 50.0))
    out = rx + np.where(np.arange(rx.size) >= 8, 57.0, np.where(np.arange(rx.size) >= 7, -3.0, 5.0))
    with pytest.raises(MeasureError):
        characterize.latency_from(rx, out, logic, toggles, 1000.0, 60.0)


# Settling study

def test_settling_errors_against_the_last_edge():
    from model import settling
    delays = [5.0, 9.5, 10.0, 14.0, 20.2, 20.0]
    errors = settling.settling_errors(delays, 3)
    assert errors.ravel() == pytest.approx([-5.0, -0.5, 0.0, -6.0, 0.2, 0.0])


@pytest.mark.parametrize("delays, hold", [([1.0, 2.0, 3.0], 2), ([1.0, float("nan")], 2), ([1.0, 2.0], 1)])
def test_settling_errors_of_a_broken_sweep_fail(delays, hold):
    from model import settling
    with pytest.raises(MeasureError):
        settling.settling_errors(delays, hold)


def test_latency_with_the_first_codes_still_moving_fails():
    rx, out, logic, toggles = latency_edges()
    out[12] += 3.0
    with pytest.raises(MeasureError):
        characterize.latency_from(rx, out, logic, toggles, 1000.0, 60.0)


@pytest.mark.parametrize("turn, wide_ramps", [(-30.0, 1), (-155.0, 2), (170.0, 2)])
def test_wide_ramp_slides_to_a_turn_beyond_it(monkeypatch, turn, wide_ramps):
    # the sweep holds no turn and its held skew is 0, so the first wide ramp spans -120 to 120 ps in 8 ps
    # steps; a turn past either end is found by the next, 248 ps on, and the dense ramps read it to 0.5 ps
    names = []

    def ramp(setting, name, wanted, sweep, frequency):
        names.append(name)
        return np.asarray(wanted), np.asarray(wanted) < turn

    monkeypatch.setattr(characterize, "_ramp", ramp)
    sweep = characterize.Sweep(np.array([10.0, 20.0, 30.0]), np.array([False, False, False]),
                               0.0, 0, np.zeros(0), 0, 1876.0)
    offset = characterize.measure_offset(None, sweep)[0]
    assert abs(offset - turn) <= 0.5
    assert names.count("model_offset_wide") == wide_ramps


def test_wide_ramp_gives_up_after_its_slides(monkeypatch):
    monkeypatch.setattr(characterize, "_ramp", lambda setting, name, wanted, sweep, frequency:
                        (np.asarray(wanted), np.zeros(len(wanted), dtype=bool)))
    sweep = characterize.Sweep(np.array([10.0, 20.0]), np.array([False, False]), 0.0, 0, np.zeros(0), 0, 1876.0)
    with pytest.raises(MeasureError):
        characterize.measure_offset(None, sweep)


def sample_fine():
    """9 ps a code over code 0, with the codes a mismatch sample leaves out at NaN."""
    return np.array([9.0 * code if code in characterize.SAMPLE_CODES else np.nan for code in range(32)])


def test_missing_runs_start_at_the_code_below():
    assert characterize.missing_runs(sample_fine()) == [(0, 1, 2), (28, 29, 31)]
    assert characterize.missing_runs(np.arange(32.0)) == []


@pytest.mark.parametrize("fine", [np.full(32, np.nan), np.zeros(31)])
def test_missing_runs_without_code_0_or_of_a_short_table_fail(fine):
    with pytest.raises(MeasureError):
        characterize.missing_runs(fine)


def test_fill_ties_each_run_to_its_anchor(monkeypatch):
    # each run reads 600 ps plus 9 ps a code plus a shift of its own, which the anchor's reading takes out;
    # the cell is slower by 1 ps a code above 28, so the filled top codes show a step of 10 ps
    runs = []

    def run(setting, frequency, codes, name, warmup, checks=()):
        runs.append((codes, warmup))
        shift = 40.0 * len(runs)
        read = np.array([600.0 + shift + 9.0 * code + max(code - 28, 0) for code in codes])
        return read, [], None, None, None, None

    monkeypatch.setattr(characterize, "_fine_run", run)
    filled = characterize.fill_fine(None, sample_fine())
    assert [codes for codes, _ in runs] == [[0, 1, 2], [28, 29, 30, 31]]
    assert all(warmup == characterize.FINE_WARMUP_CYCLES + 1 for _, warmup in runs)
    assert filled[:4] == pytest.approx([0.0, 9.0, 18.0, 27.0])
    assert filled[28:] == pytest.approx([252.0, 262.0, 272.0, 282.0])


class TapsSetting:
    def __init__(self, process):
        self.corner = type("Corner", (), {"process": process})()


@pytest.mark.parametrize("process", ["tt", "ff"])
def test_taps_run_again_with_the_slow_holds_when_a_band_is_late(monkeypatch, process):
    holds = []

    def run(setting, frequency, hold):
        holds.append(hold)
        if hold != characterize.BAND_HOLD_CYCLES["ss"]:
            raise characterize.LateBand("band 3 reaches TAP16 at 18752 ps, after the next band is set at 18674 ps")
        return np.ones((8, 16))

    monkeypatch.setattr(characterize, "taps_run", run)
    assert characterize.measure_taps(TapsSetting(process)).shape == (8, 16)
    assert holds == [characterize.BAND_HOLD_CYCLES[process], characterize.BAND_HOLD_CYCLES["ss"]]


@pytest.mark.parametrize("process", ["ss", "sf"])
def test_taps_late_at_the_slow_holds_fail(monkeypatch, process):
    holds = []

    def run(setting, frequency, hold):
        holds.append(hold)
        raise characterize.LateBand("band 7 reaches TAP16 after the run ends")

    monkeypatch.setattr(characterize, "taps_run", run)
    with pytest.raises(MeasureError, match="band 7"):
        characterize.measure_taps(TapsSetting(process))
    assert holds == [characterize.BAND_HOLD_CYCLES["ss"]]


def test_taps_other_errors_are_not_run_again(monkeypatch):
    holds = []

    def run(setting, frequency, hold):
        holds.append(hold)
        raise MeasureError("no TAP16 edge")

    monkeypatch.setattr(characterize, "taps_run", run)
    with pytest.raises(MeasureError, match="no TAP16"):
        characterize.measure_taps(TapsSetting("tt"))
    assert len(holds) == 1


def aimed_ramps(turn, errors):
    """A stand-in for the ramp runs whose skews land errors[name] ps from those wanted, per ramp name,
    with EARLY while CLK360 is early of the turn."""
    names = []

    def ramp(setting, name, wanted, sweep, frequency):
        names.append(name)
        skews = np.asarray(wanted) + errors.get(name, 0.0)
        return skews, skews < turn

    return ramp, names


def gap_sweep():
    # the sweep brackets -110 to -101 ps, so the first dense ramp runs from -110.5 to -100.5 ps
    return characterize.Sweep(np.array([-120.0, -110.0, -101.0, -90.0]), np.array([True, True, False, False]),
                              0.0, 0, np.zeros(0), 0, 1876.0)


def slid_late(ramp):
    """The ramp stand-in with every dense ramp after the first landing 0.6 ps late, 1.1 ps from the first
    one's last skew, across the turn."""
    names = []

    def aimed(setting, name, wanted, sweep, frequency):
        error = 0.6 if name == "model_offset_dense" and names else 0.0
        names.append(name)
        return ramp(setting, name, np.asarray(wanted) + error, sweep, frequency)

    return aimed


def test_gap_between_slid_ramps_is_filled(monkeypatch):
    ramp, names = aimed_ramps(-100.2, {})
    monkeypatch.setattr(characterize, "_ramp", slid_late(ramp))
    offset, metastable = characterize.measure_offset(None, gap_sweep())
    assert names == ["model_offset_dense", "model_offset_dense", "model_offset_fill"]
    assert abs(offset - -100.2) <= 0.5 and metastable == 0.0


def test_turn_inside_one_ramp_needs_no_fill(monkeypatch):
    ramp, names = aimed_ramps(-105.3, {})
    monkeypatch.setattr(characterize, "_ramp", ramp)
    assert characterize.measure_offset(None, gap_sweep())[0] == pytest.approx(-105.25)
    assert names == ["model_offset_dense"]


def test_gap_left_by_the_fill_fails(monkeypatch):
    # every skew of the ramps lands on a 1.5 ps grid, so no ramp closes the turn to 1 ps
    def coarse(setting, name, wanted, sweep, frequency):
        skews = np.round(np.asarray(wanted) / 1.5) * 1.5
        return skews, skews < -100.2

    monkeypatch.setattr(characterize, "_ramp", coarse)
    with pytest.raises(MeasureError, match="gap of 1.50 ps"):
        characterize.measure_offset(None, gap_sweep())


def test_latency_ignores_edges_that_drift_after_the_second_toggle():
    # FN changes with the second toggle and moves the edges still at the first codes by 2 ps a cycle
    rx, out, logic, toggles = latency_edges()
    out[13] += 2.0
    out[14] += 4.0
    latency, paths, moved = characterize.latency_from(rx, out, logic, toggles, 1000.0, 60.0)
    assert (latency, moved) == (3, 15)
    assert paths == pytest.approx([997.0] * 2)



def test_fill_aimed_by_where_the_last_one_landed(monkeypatch):
    # as in the slid-ramp case the gap is 1.1 ps, but every fill lands 1.6 ps late, so the first one misses it
    # and the second is aimed back by 1.6 ps at half the step
    ramp, names = aimed_ramps(-100.2, {"model_offset_fill": 1.6, "model_offset_fill2": 1.6})
    monkeypatch.setattr(characterize, "_ramp", slid_late(ramp))
    offset, metastable = characterize.measure_offset(None, gap_sweep())
    assert names == ["model_offset_dense", "model_offset_dense", "model_offset_fill", "model_offset_fill2"]
    assert abs(offset - -100.2) <= 0.25 and metastable == 0.0


@pytest.mark.parametrize("table_jump, message", [(20.0, "moved the path by 60.0"), (-60.0, "moved the path by 60.0"),
                                                  (180.0, "no CLK360 edge moved")])
def test_latency_step_unlike_the_table_fails(table_jump, message):
    # the deck moved the path by 60 ps; a third of that, the opposite sign or three times it means other codes
    rx, out, logic, toggles = latency_edges(jump=60.0)
    with pytest.raises(MeasureError, match=message):
        characterize.latency_from(rx, out, logic, toggles, 1000.0, table_jump)


def test_latency_with_the_first_toggle_lost_fails():
    # the first codes never arrive, so the step starts from code 0, 110 ps below the second code, not 60
    rx, out, logic, toggles = latency_edges(jump=60.0)
    out[7:15] = rx[7:15] + 5.0
    out[14] += 2.0
    out[15:] = rx[15:] + 115.0
    with pytest.raises(MeasureError, match="moved the path by 110.0"):
        characterize.latency_from(rx, out, logic, toggles, 1000.0, 60.0)
