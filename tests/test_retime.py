"""Known-answer cases for the select window bench's reading of the retime decks."""

from pathlib import Path

import pytest

from benches import retime
from burtap.measure import MeasureError

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "retime_down_480_tt.log").read_text()


def figures(t_s, low, high, enables=(0.0, 0.0)):
    """A deck's figures; enables shifts the earliest and the latest enable from t_s, ps."""
    return {"t_s_ps": t_s, "window_low_ps": low, "window_high_ps": high,
            "margin_low_ps": t_s + enables[0] - low, "margin_high_ps": high - t_s - enables[1]}


def log_with(t_s, low, high):
    return (f"t_s_ps = {t_s:e}\ntau_ps = 1.0e+02\nwindow_low_ps = {low:e}\nwindow_high_ps = {high:e}\n"
            f"margin_low_ps = {t_s - low:e}\nmargin_high_ps = {high - t_s:e}\n")


# Reading a log

def test_log_of_a_deck_gives_its_window():
    found = retime.deck_figures(LOG, "retime_down_480")
    tau = found["window_low_ps"] - 50
    assert found["window_high_ps"] == pytest.approx(2083.333 / 2 - tau - 50, abs=0.01)
    assert found["window_low_ps"] < found["t_s_ps"] < found["window_high_ps"]


def test_values_are_read_in_ps_as_printed():
    found = retime.deck_figures(log_with(633.8, 187.5, 643.1), "deck")
    assert found == pytest.approx(figures(633.8, 187.5, 643.1))
    # margins of 9.3 ps to the end and 446.3 ps to the start
    low, high = retime.margins(found)
    assert low == pytest.approx(446.3)
    assert high == pytest.approx(9.3)


@pytest.mark.parametrize("figure", retime.FIGURES)
def test_missing_figure_fails(figure):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(figure + " "))
    with pytest.raises(MeasureError, match=figure):
        retime.deck_figures(text, "deck")


def test_figure_printed_twice_fails():
    with pytest.raises(MeasureError, match="2 values"):
        retime.deck_figures(LOG + "\nt_s_ps = 5.0e+02\n", "deck")


@pytest.mark.parametrize("value", ["nan", "inf", "6.3x8e+02", ""])
def test_garbled_value_fails(value):
    text = log_with(633.8, 187.5, 643.1).replace("t_s_ps = 6.338000e+02", f"t_s_ps = {value}")
    assert "633" not in text
    with pytest.raises(MeasureError):
        retime.deck_figures(text, "deck")


def test_window_with_ends_swapped_fails():
    with pytest.raises(MeasureError, match="empty"):
        retime.deck_figures(log_with(400.0, 643.1, 187.5), "deck")


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        retime.deck_figures("", "deck")


# The least margin of t_s over the decks

def test_worst_at_the_end_of_one_window():
    results = {"up": figures(400.0, 150.0, 650.0), "down": figures(633.8, 187.5, 643.1)}
    margin, worst = retime.t_s_margin(results)
    assert margin == pytest.approx(9.3)
    assert worst == "down"


def test_worst_at_the_start_of_one_window():
    results = {"up": figures(170.0, 150.0, 650.0), "down": figures(400.0, 187.5, 643.1)}
    margin, worst = retime.t_s_margin(results)
    assert margin == pytest.approx(20.0)
    assert worst == "up"


def test_order_of_the_decks_does_not_matter():
    forward = {"a": figures(170.0, 150.0, 650.0), "b": figures(633.8, 187.5, 643.1)}
    backward = dict(reversed(list(forward.items())))
    assert retime.t_s_margin(forward) == retime.t_s_margin(backward)


def test_t_s_past_the_window_gives_a_negative_margin():
    margin, _ = retime.t_s_margin({"down": figures(660.0, 187.5, 643.1)})
    assert margin == pytest.approx(-16.9)
    margin, _ = retime.t_s_margin({"up": figures(140.0, 150.0, 650.0)})
    assert margin == pytest.approx(-10.0)


def test_no_decks_fails():
    with pytest.raises(MeasureError):
        retime.t_s_margin({})


# Every enable that moves

def test_window_margin_takes_the_earliest_and_the_latest_enable():
    # the old group enable falls 6 ps before t_s in one deck, the new one rises 3 ps after it in another
    results = {"up": figures(300.0, 150.0, 650.0, enables=(-6.0, 0.0)),
               "down": figures(633.8, 187.5, 643.1, enables=(0.0, 3.0))}
    assert retime.window_margin(results) == (pytest.approx(6.3), "down")
    assert retime.t_s_margin(results)[0] == pytest.approx(9.3)


def test_window_margin_at_the_start_of_a_window():
    results = {"up": figures(170.0, 150.0, 650.0, enables=(-12.0, 0.0)),
               "down": figures(400.0, 187.5, 643.1, enables=(0.0, 3.0))}
    assert retime.window_margin(results) == (pytest.approx(8.0), "up")


def test_window_margin_of_an_enable_outside_is_negative():
    results = {"down": figures(633.8, 187.5, 643.1, enables=(0.0, 12.0))}
    assert retime.window_margin(results)[0] == pytest.approx(-2.7)


def test_window_margin_of_no_decks_fails():
    with pytest.raises(MeasureError):
        retime.window_margin({})


def test_log_of_a_deck_gives_the_same_window_margin_as_it_prints():
    found = retime.deck_figures(LOG, "retime_down_480")
    assert retime.window_margin({"down": found})[0] == pytest.approx(min(found["margin_low_ps"],
                                                                         found["margin_high_ps"]))
    assert retime.window_margin({"down": found})[0] <= retime.t_s_margin({"down": found})[0]
