from pathlib import Path

import pytest

from layout.netcaps import net_caps, spread, value_of

CASES = Path(__file__).parent / "cases"


def test_sums_coupling_on_both_nets():
    caps = net_caps((CASES / "netcaps.spice").read_text())
    assert caps["IN1"] == pytest.approx(2.0e-15)
    assert caps["IN2"] == pytest.approx(1.5e-15)
    assert caps["K0"] == pytest.approx(2.0e-15)


def test_spread_either_order():
    for caps in ({"IN1": 2e-15, "IN2": 1e-15, "K0": 9e-15}, {"IN2": 1e-15, "IN1": 2e-15, "K0": 9e-15}):
        chosen, relative = spread(caps, r"IN\d+")
        assert sorted(chosen) == ["IN1", "IN2"]
        assert relative == pytest.approx(1 / 1.5)


def test_units():
    assert value_of("3.2f") == pytest.approx(3.2e-15)
    assert value_of("2.97e-18") == pytest.approx(2.97e-18)


def test_garbled_and_missing_fail():
    with pytest.raises(ValueError):
        net_caps((CASES / "netcaps_garbled.spice").read_text())
    with pytest.raises(ValueError):
        net_caps("* nothing\n")
    with pytest.raises(ValueError):
        spread({"IN1": 1e-15}, r"K\d+")
    with pytest.raises(ValueError):
        value_of("1.2x")
