"""Known-answer cases for the measures a block deck must yield."""

import pytest

from burtap import blocks, kit

DECK = """retime test deck
* corners: ss ff
.meas tran delay_ps trig v(a) val=0.6 rise=1 targ v(b) val=0.6 rise=1
.control
run
meas tran t_late when v(k12)=0.6 rise=last
meas tran t_early when v(tb8)=0.6 rise=last to=t_late
let t_s_ps = (t_late - t_early) * 1e12
print t_s_ps margin_ps
print v(k12)
.endc
"""


def test_wanted_takes_dot_meas_control_meas_and_printed_scalars_in_order():
    assert blocks.wanted(DECK) == ["delay_ps", "t_late", "t_early", "t_s_ps", "margin_ps"]


def test_wanted_skips_a_printed_vector():
    assert "k12" not in blocks.wanted(DECK)


def test_pick_returns_the_wanted_values():
    values = {"t_s_ps": 420.0, "tau_ps": 160.0, "other": 1.0}
    assert blocks.pick(values, ["tau_ps", "t_s_ps"], "deck") == {"tau_ps": 160.0, "t_s_ps": 420.0}


def test_pick_fails_on_a_missing_measure():
    with pytest.raises(kit.SimulationError, match="margin_ps"):
        blocks.pick({"t_s_ps": 420.0}, ["t_s_ps", "margin_ps"], "deck")


def test_pick_fails_on_a_deck_without_measures():
    with pytest.raises(kit.SimulationError):
        blocks.pick({"t_s_ps": 420.0}, [], "deck")


def test_a_garbled_print_line_yields_no_value():
    values = kit.measures("t_s_ps = 4.2e+02\nmargin_ps = nan\n")
    with pytest.raises(kit.SimulationError, match="margin_ps"):
        blocks.pick(values, ["t_s_ps", "margin_ps"], "deck")


def test_detector_deck_needs_its_held_states_turn_and_decision_times():
    text = (blocks.DECKS / "bbpd.sp").read_text()
    assert blocks.deck_corners(text) is None
    assert blocks.wanted(text) == ["early_low_eval_v", "early_high_eval_v", "early_low_pre_v", "early_high_pre_v",
                                   "t_first", "t_last", "resolve_early", "resolve_late", "offset_ps",
                                   "turn_span_ps", "resolve_early_ps", "resolve_late_ps"]


def test_detector_deck_fails_without_its_turn():
    values = kit.measures("early_low_eval_v = 1e-07\nt_first = 3.4e-08\noffset_ps = -1.75\n")
    with pytest.raises(kit.SimulationError, match="t_last"):
        blocks.pick(values, blocks.wanted((blocks.DECKS / "bbpd.sp").read_text()), "bbpd.sp at tt")
