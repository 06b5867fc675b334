"""Known-answer cases for the select drive of the path decks."""

import re

import pytest

from benches import core


def levels(text, name):
    """The levels, in order, of the PWL source that drives name."""
    line = next(line for line in text.splitlines() if line.startswith(f"v{name} "))
    return [int(level) for level in re.findall(r"\{(\d)\*vdd\}", line)]


def test_tap_8_to_tap_9_moves_leaf_and_group():
    # coarse 7 is Gray 0100 (leaf 4, group 1), coarse 8 is Gray 1100 (leaf 12, group 3)
    text = core.select_enables([(0, 7), (1000, 8)])
    assert levels(text, "k4") == [1, 1, 0]
    assert levels(text, "k12") == [0, 0, 1]
    assert levels(text, "g1") == [1, 1, 0]
    assert levels(text, "g3") == [0, 0, 1]
    for leaf in set(range(16)) - {4, 12}:
        assert levels(text, f"k{leaf}") == [0]
    assert levels(text, "g0") == levels(text, "g2") == [0]


def test_tap_9_to_tap_8_runs_the_other_way():
    text = core.select_enables([(0, 8), (1000, 7)])
    assert levels(text, "k12") == [1, 1, 0]
    assert levels(text, "k4") == [0, 0, 1]


def test_neighbours_in_a_group_keep_the_group():
    # coarse 5 is Gray 0111 (leaf 7), coarse 6 is Gray 0101 (leaf 5), both in group 1
    text = core.select_enables([(0, 5), (500, 6)])
    assert levels(text, "k7") == [1, 1, 0]
    assert levels(text, "k5") == [0, 0, 1]
    assert levels(text, "g1") == [1]


def test_every_kit_buffer_is_there():
    text = core.select_enables([(0, 0)])
    buffers = re.findall(r"^x(\w+)_buffer (\w+) ", text, re.M)
    assert sorted(node for _, node in buffers) == sorted([f"k{leaf}" for leaf in range(16)] + [f"g{g}" for g in range(4)])


@pytest.mark.parametrize("schedule", [[(0, 16)], [(0, 3), (100, -1)], []])
def test_a_code_out_of_range_fails(schedule):
    with pytest.raises(ValueError):
        core.select_enables(schedule)
