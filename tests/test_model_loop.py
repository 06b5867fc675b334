"""Known-answer cases for the behavioural logic and the closed loop."""

import numpy as np
import pytest

from burtap.measure import MeasureError
from model import loop
from model.controller import Config, Controller
from model_cases import straight_tables


def state_spans(states):
    spans, start = [], 0
    for index in range(1, len(states) + 1):
        if index == len(states) or states[index] != states[start]:
            spans.append((states[start], index - start))
            start = index
    return spans


def lock_frequency(tables, band, coarse, fine, error=0.0):
    """The frequency at which (band, coarse, fine) puts CLK360 error ps after RX_CLK."""
    period = tables.band_taps_ps[band][coarse] + tables.fixed_ps + tables.fine_ps[fine] - error
    return 1e6 / period


@pytest.mark.parametrize("offset", [6.0, -6.0])
def test_tracking_settles_at_the_detector_offset(offset):
    # 2 ps steps, so the dither's mean lies within a step of the offset
    tables = straight_tables(step=2.0, offset=offset, latency=5)
    spe = loop.track(tables, lock_frequency(tables, 3, 10, 16), 3, 10, 16, 0)
    assert spe.mean == pytest.approx(offset, abs=2.0)
    assert spe.cycles >= 64


@pytest.mark.parametrize("offset, mean", [(3.0, 5.0), (-3.0, -5.0)])
def test_dither_averages_to_the_middle_of_its_step(offset, mean):
    # codes 16 and 17 lie at 0 and 10 ps; an offset inside that step or the one below sets the mean
    tables = straight_tables(step=10.0, offset=offset, latency=5)
    spe = loop.track(tables, lock_frequency(tables, 3, 10, 16), 3, 10, 16, 13)
    assert spe.mean == pytest.approx(mean, abs=0.5)
    assert spe.dither_pp == pytest.approx(10.0)


def test_start_up_follows_the_sequence():
    tables = straight_tables(step=10.0, latency=5)
    run = loop.lock_from_reset(tables, 533.0)
    spans = dict(state_spans(run.trace.state)[:4])
    # the start command's cycle, the cycle its load is taken, then the wait of four
    assert spans["start"] == 6
    assert dict(state_spans(run.trace.state))["settle"] == 8
    assert spans["band"] == 4 * (run.band + 1)
    assert run.calibration == "relock"
    assert run.reselections == 1
    assert run.lock_cycles == run.locktime_register


def test_start_up_picks_the_first_long_band():
    tables = straight_tables(step=10.0, latency=5)
    # D = 16 tau: band 2 is 1.023T and band 3 1.109T at 533 MHz, band 1 1.056T and band 2 1.152T at 600 MHz
    assert loop.lock_from_reset(tables, 533.0).band == 3
    assert loop.lock_from_reset(tables, 600.0).band == 2


def uneven(step_low, step_high, knee=16):
    return [step_low * code if code <= knee else step_low * knee + step_high * (code - knee) for code in range(32)]


@pytest.mark.parametrize("fine, ratio", [(uneven(8.0, 12.0), 14), (uneven(8.0, 8.0), 16)])
def test_calibration_measures_the_ratio_on_the_curve(fine, ratio):
    # tap k locks at code 4 (32 ps), and tap k-1 needs 130 ps more
    tables = straight_tables(tau=tuple(130.0 + 0.5 * band for band in range(8)), fixed=400.0, fine=fine, latency=5, threshold=1.0)
    period = 130.0 * 11 + 400.0 + 32.0 + 1.0
    run = loop.lock_from_reset(tables, 1e6 / period)
    assert (run.coarse, run.ratio) == (10, ratio)


def test_pinned_relock_sets_cal_fail():
    # 4 ps steps reach 124 ps, short of the 130 ps coarse step
    tables = straight_tables(tau=tuple(130.0 + 0.5 * band for band in range(8)), step=4.0, latency=5, threshold=1.0)
    period = 130.0 * 11 + 400.0 + 20.0 + 1.0
    run = loop.lock_from_reset(tables, 1e6 / period)
    assert run.calibration == "cal_fail"
    assert run.ratio == Config().ratio_default


def test_preset_in_place_is_taken_at_the_third_edge():
    tables = straight_tables(step=10.0, latency=5)
    trace, taken = loop.preset_in_place(tables, lock_frequency(tables, 3, 9, 16), 3, 9, 24, 13, logic_cycles=20)
    # the apply handshake sends its first codes at the first edge and is ready two edges later, as the RTL
    # is after reset, and the first step follows six decisions after the take
    assert taken == 2
    assert list(trace.fine[:10]) == [24] * 9 + [23]


def test_larger_offset_recovers_later():
    tables = straight_tables(step=10.0, latency=5)
    frequency = lock_frequency(tables, 3, 9, 16)
    small = loop.recovery_cycles(tables, frequency, 3, 9, 20, 13)[0]
    large = loop.recovery_cycles(tables, frequency, 3, 9, 24, 13)[0]
    assert small < large


@pytest.mark.parametrize("fine", [24, 8])
def test_recovery_from_eight_steps_off_the_lock(fine):
    tables = straight_tables(step=10.0, latency=5)
    cycles, phase, _, taken_ps = loop.recovery_cycles(tables, lock_frequency(tables, 3, 9, 16), 3, 9, fine, 13)
    # eight steps back at one per round trip of four logic cycles, after the run of 24 decisions
    assert 100 < cycles < 250
    assert taken_ps == pytest.approx(8.25 * tables_period(tables, 3, 9, 16))
    assert phase.cycles >= 64
    assert phase.dither_pp == pytest.approx(10.0)


def tables_period(tables, band, coarse, fine):
    return 1e6 / lock_frequency(tables, band, coarse, fine)


def test_recovery_needs_no_band_check():
    with_check = straight_tables(step=10.0, latency=5)
    without = straight_tables(step=10.0, latency=5, threshold=None)
    frequency = lock_frequency(with_check, 3, 9, 16)
    assert loop.recovery_cycles(without, frequency, 3, 9, 24, 13)[0] == \
        loop.recovery_cycles(with_check, frequency, 3, 9, 24, 13)[0]


# A preset at code 31 taken at the edge of log line 1, four lines of 31 more, then 30, 29 and 28, and a
# dither of 27 and 28 four lines each. Codes reach CLK360 two reference cycles after their edge, and each
# fine step moves it 8 ps, with the dither's middle at 0 ps.
RECOVERY_PERIOD = 1000.0
RECOVERY_CODES = [31] * 6 + [30] * 3 + [29] * 2 + [28] * 2 + [27, 27, 27, 27, 28, 28, 28, 28] * 5


def recovery_case(sign=1):
    lines = len(RECOVERY_CODES)
    code_times = 4 * RECOVERY_PERIOD * np.arange(lines) + 100.0
    codes = 27.5 + sign * (np.array(RECOVERY_CODES) - 27.5)
    rx = RECOVERY_PERIOD * np.arange(4 * lines + 2)
    active = [codes[min((n - 2) // 4 + 1, lines - 1)] if n >= 2 else codes[0] for n in range(rx.size - 1)]
    errors = 8.0 * (np.array(active) - 27.5)
    return rx[:-1] + errors, rx, code_times, codes, code_times[1]


@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_counts_from_the_take(sign):
    clk360, rx, code_times, codes, taken = recovery_case(sign)
    cycles, phase = loop.recovery(clk360, rx, code_times, codes, RECOVERY_PERIOD, taken, 8.0)
    # code 29 (or 26), 12 ps out, reaches CLK360 last at RX_CLK edge 41, and edge 5 is the first after the take
    assert cycles == 38
    assert phase.mean == pytest.approx(0.0)
    assert phase.dither_pp == pytest.approx(8.0)
    assert phase.cycles >= 64


def test_recovery_with_twice_the_fine_step():
    clk360, rx, code_times, codes, taken = recovery_case()
    # code 29 now lies inside the band, and code 30 reaches CLK360 last at edge 33
    assert loop.recovery(clk360, rx, code_times, codes, RECOVERY_PERIOD, taken, 16.0)[0] == 30


def test_recovery_that_never_settles_fails():
    clk360, rx, code_times, codes, taken = recovery_case()
    with pytest.raises(MeasureError):
        loop.recovery(clk360, rx, code_times, codes, RECOVERY_PERIOD, taken, 3.0)


def test_band_search_without_a_band_check_fails():
    with pytest.raises(ValueError, match="band check"):
        loop.lock_from_reset(straight_tables(threshold=None), 533.0)


def test_filter_steps_after_threshold_decisions():
    controller = Controller()
    controller.enable = True
    controller.preset(2, 8, 10, 12)
    for _ in range(3):
        controller.clock(False, False)
    assert (controller.codes.coarse, controller.codes.fine) == (8, 10)
    # six early decisions ask for one step up
    for _ in range(6):
        controller.clock(True, False)
    controller.clock(True, False)
    assert controller.codes.fine == 11


def test_swap_at_the_top_keeps_the_phase():
    controller = Controller()
    controller.enable = True
    controller.preset(2, 8, 31, 12)
    for _ in range(3):
        controller.clock(False, False)
    for _ in range(8):
        controller.clock(True, False)
    assert (controller.codes.coarse, controller.codes.fine) == (9, 19)


@pytest.mark.parametrize("offset, worst", [(1.0, 5.0), (-1.0, -5.0), (3.0, 7.5)])
def test_placed_error_is_the_farthest_step_middle(offset, worst):
    # the two-code dither averages to the middle of the 10 ps step that holds the offset
    fine = [10.0 * code for code in range(32)]
    error, code, place, latency = loop.placed_static_error(fine, offset, 0.0, 533.0, latencies=[5])
    assert error == pytest.approx(worst, abs=0.01)


def test_placed_error_takes_the_widest_step():
    fine = [8.0 * code if code <= 12 else 96.0 + 16.0 * (code - 12) for code in range(32)]
    # half of a 16 ps step, where the 8 ps steps give only 4 ps
    error, code, _, _ = loop.placed_static_error(fine, 1.0, 0.0, 533.0, latencies=[5])
    assert error == pytest.approx(8.0, abs=0.01)
    assert code >= 12


def test_placed_error_does_not_depend_on_the_latency():
    fine = [9.0 * code for code in range(32)]
    errors = {loop.placed_static_error(fine, 2.0, 0.0, 533.0, latencies=[latency])[0] for latency in (2, 5, 8)}
    assert len(errors) == 1



def walking_trace(fine_codes, errors):
    """A placed run's trace: band 0, coarse 8, one logic edge every four reference cycles."""
    fine_codes = np.asarray(fine_codes)
    cycles = fine_codes.size
    return loop.Trace(1876.0, np.asarray(errors, dtype=float), np.zeros(4 * cycles, dtype=bool),
                      np.arange(cycles) * 4, np.zeros(cycles, dtype=int), np.full(cycles, 8), fine_codes,
                      np.zeros(cycles, dtype=int), ["track"] * cycles)


@pytest.mark.parametrize("direction", [1, -1])
def test_placed_error_of_a_run_that_never_dithers(direction):
    # the code walks one way from its preset at 16 to the end of the run, so the error is the mean of the
    # last 64 reference cycles, here -100 ps, in either direction of the walk
    codes = np.concatenate([np.full(8, 16), 16 + direction * np.arange(1, 13) // 2])
    errors = np.concatenate([np.full(4 * codes.size - 64, -300.0), np.full(64, -100.0)])
    assert loop.placed_error(walking_trace(codes, errors), 16) == pytest.approx(-100.0)


def test_placed_error_of_a_dither_too_short_fails():
    codes = np.concatenate([np.full(8, 16), [17, 16, 17, 16, 17, 16]])
    with pytest.raises(MeasureError):
        loop.placed_error(walking_trace(codes, np.zeros(4 * codes.size)), 16)


@pytest.mark.parametrize("direction", [1, -1])
def test_placed_error_of_a_run_that_turns_once_at_its_end(direction):
    # the code walks from 16 and turns back once in the last cycles, as a loop that reaches a lock many
    # steps away just before the run ends, so no code is entered twice after the turn
    codes = np.concatenate([np.full(8, 16), 16 + direction * np.arange(1, 11), [16 + direction * 9]])
    errors = np.concatenate([np.full(4 * codes.size - 64, -300.0), np.full(64, -40.0)])
    assert loop.placed_error(walking_trace(codes, errors), 16) == pytest.approx(-40.0)
