"""Known-answer cases for the edges and codes of the d_cosim deck."""

from pathlib import Path

import numpy as np
import pytest

from benches import cosimulation
from burtap import measure

CASES = Path(__file__).parent / "cases"
PERIOD = 1876.0
# the case's RX_CLK edges, with the two at 8628 and 10504 ps missing while the receiver settles
GRID = 3000.0 + PERIOD * np.arange(24)


class Setting:
    vdd = 1.2

    def __init__(self, folder):
        self.folder = folder


def case_edges():
    time, columns = measure.load_wrdata(CASES / "cosim_early_edges" / "loop.txt", ["v(rx_clk)", "v(clk360)"])
    rx = measure.crossings(time, columns["v(rx_clk)"], 0.6, "rise", 0.024)
    out = measure.crossings(time, columns["v(clk360)"], 0.6, "rise", 0.024)
    return rx, out


def test_edges_are_judged_from_the_take_of_the_preset():
    # CLK360 runs 30 ps early up to the RX_CLK edge at 18008 ps and 6 ps late from there, and two of its
    # edges fall where the receiver gave none. Judged from a period before the take at 12530 ps, both
    # are left out and the edge sampled at the take is kept.
    run = cosimulation.load(Setting(CASES / "cosim_early_edges"), PERIOD)
    assert run.taken == 1
    assert run.taken_ps == 12530.0
    assert run.errors == pytest.approx([-30.0] * 4 + [6.0] * 13, abs=1e-6)
    assert run.out[0] == pytest.approx(GRID[5] - 30.0 + 25.0)


def test_edges_before_the_receiver_settles_have_no_partner():
    rx, out = case_edges()
    assert rx.size == 22 and out.size == 21
    with pytest.raises(measure.MeasureError, match="no RX_CLK edge within half a period"):
        cosimulation.judged_edges(rx, out, PERIOD, rx[2])


def test_edges_judged_from_a_start_keep_every_later_edge():
    rx, out = case_edges()
    kept, errors = cosimulation.judged_edges(rx, out, PERIOD, GRID[9])
    assert kept.size == 13
    assert errors == pytest.approx([6.0] * 13, abs=1e-6)


def test_judging_with_twice_the_period_fails():
    rx, out = case_edges()
    with pytest.raises(measure.MeasureError):
        cosimulation.judged_edges(rx, out, 2 * PERIOD, GRID[9])


def test_a_start_past_the_edges_fails():
    rx, out = case_edges()
    with pytest.raises(measure.MeasureError):
        cosimulation.judged_edges(rx, out, PERIOD, rx[-1])


def code_log(band, coarse, fine, leaves=None, groups=None, skip=None):
    """Measure lines of the deck's log for codes held at every read, 1.2 V high."""
    gray = coarse ^ (coarse >> 1)
    leaves = [gray] if leaves is None else leaves
    groups = [gray >> 2] if groups is None else groups
    levels = {f"f{bit}": (fine >> bit) & 1 for bit in range(5)}
    levels.update({f"b{bit}": (band >> bit) & 1 for bit in range(3)})
    levels.update({f"k{leaf}": int(leaf in leaves) for leaf in range(16)})
    levels.update({f"g{group}": int(group in groups) for group in range(4)})
    lines = []
    for cycle in cosimulation.CODE_CYCLES:
        for name, level in levels.items():
            if name != skip:
                lines.append(f"code_{name}_{cycle}           =  {1.2 * level + 2.3e-7:.6e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("codes", [(3, 9, 20), (0, 0, 0), (7, 15, 31), (5, 6, 1)])
def test_held_codes_decode_the_register_outputs(codes):
    assert cosimulation.held_codes(code_log(*codes), 1.2) == [codes] * len(cosimulation.CODE_CYCLES)


@pytest.mark.parametrize("garbled", [
    code_log(3, 9, 20, leaves=[13, 14]),       # two leaves
    code_log(3, 9, 20, leaves=[]),             # none
    code_log(3, 9, 20, groups=[2]),            # leaf 13 outside its group
    code_log(3, 9, 20, groups=[2, 3]),
    code_log(3, 9, 20, skip="f3"),             # a measure missing
])
def test_held_codes_of_a_garbled_log_fail(garbled):
    with pytest.raises(measure.MeasureError):
        cosimulation.held_codes(garbled, 1.2)


@pytest.mark.parametrize("gray, binary", [(0, 0), (1, 1), (3, 2), (2, 3), (13, 9), (8, 15)])
def test_from_gray(gray, binary):
    assert cosimulation.from_gray(gray) == binary


def test_first_preset_is_read_from_cycle_0():
    assert cosimulation.first_preset("0 preset 3 9 20 16\n8 reselect\n") == (3, 9, 20)
    assert cosimulation.first_preset("# cycle event\n0 preset 1 2 3 4\n") == (1, 2, 3)


@pytest.mark.parametrize("schedule", ["4 preset 3 9 20 16\n", "0 reselect\n", "0 preset 3 9 20\n", ""])
def test_a_schedule_without_a_preset_at_reset_fails(schedule):
    with pytest.raises(ValueError):
        cosimulation.first_preset(schedule)


def test_deck_sets_the_fine_register_and_reads_the_codes():
    lines = cosimulation.preset_lines((3, 9, 20), 1.2, PERIOD)
    # code 20 is bits 2 and 4, and the storage node holds each bit inverted
    assert ".ic v(xcore.xretime.mf2)=0.0000 v(xcore.f2)=1.2000" in lines
    assert ".ic v(xcore.xretime.mf0)=1.2000 v(xcore.f0)=0.0000" in lines
    assert f".meas tran code_k13_1 find v(xcore.k13) at={200 + PERIOD:.0f}p" in lines
