"""Select schedule of the edge spacing bench."""

import numpy as np
import pytest

from benches import core, spacing

T = core.period_ps()


def test_schedule_steps_once_a_cycle_and_a_tap():
    band, changes, first_launch, stop = spacing.schedule("ss", T)
    _, _, first_tap, tap_spacing, tap_buffer, enable_buffer = spacing.TIMING["ss"]
    assert band == 1
    assert [code for _, code in changes] == list(range(16))
    times = np.array([time for time, _ in changes[1:]])
    np.testing.assert_allclose(np.diff(times), T + tap_spacing)

    # tap k is low at its leaf from T/2 to T after it rises there, and tap k+1 from T/2 + tau to T + tau
    for k, moved in enumerate(times + enable_buffer, start=1):
        rise = first_launch + (k - 1) * T + first_tap + (k - 1) * tap_spacing + tap_buffer
        assert rise + T / 2 + tap_spacing < moved < rise + T
        assert moved - (rise + T / 2 + tap_spacing) == pytest.approx(rise + T - moved)
    assert stop > first_launch + 15 * T + first_tap + 15 * tap_spacing


@pytest.mark.parametrize("old, new, nodes", [(0, 1, ["k0", "k1"]), (3, 4, ["k2", "k6", "g0", "g1"]),
                                             (11, 12, ["k14", "k10", "g3", "g2"]), (14, 15, ["k9", "k8"])])
def test_changed_enables_follow_the_gray_leaves(old, new, nodes):
    assert spacing.changed_enables(old, new) == nodes


@pytest.mark.parametrize("process", ["tt", "nokit"])
def test_schedule_without_timing_fails(process):
    with pytest.raises(ValueError):
        spacing.schedule(process, T)
