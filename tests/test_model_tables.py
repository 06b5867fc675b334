"""Known-answer and garbled-input cases for the model's tables."""

import json

import pytest

from model.tables import Tables, TablesError
from model_cases import straight_tables


def test_round_trip(tmp_path):
    tables = straight_tables(offset=-2.5, metastable=0.5)
    path = tmp_path / "tables.json"
    tables.save(path, note="made by a test")
    assert Tables.load(path) == tables


def test_line_delay_and_steps():
    tables = straight_tables()
    # TAP1 to TAP16 is 15 tau, and D is 16 tau
    assert tables.line_delay_ps(3) == pytest.approx(16 * 130.0)
    assert tables.coarse_step_ps(2, 7) == pytest.approx(120.0)
    assert tables.mean_fine_step_ps() == pytest.approx(8.0)


def garble(tmp_path, change):
    data = json.loads(json.dumps(straight_tables().__dict__))
    change(data)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda data: data.pop("fixed_ps"),
    lambda data: data.update(extra=1),
    lambda data: data.update(fine_ps=data["fine_ps"][:31]),
    lambda data: data.update(fine_ps=[0.0] + [5.0] * 31),
    lambda data: data.update(fine_ps=[1.0 + code for code in range(32)]),
    lambda data: data["band_taps_ps"].pop(),
    lambda data: data["band_taps_ps"][2].reverse(),
    lambda data: data["band_taps_ps"].reverse(),
    lambda data: data["band_taps_ps"][0].__setitem__(3, "12"),
    lambda data: data.update(detector_offset_ps=None),
    lambda data: data.update(latency_cycles=0),
    lambda data: data.update(latency_cycles=4.5),
    lambda data: data.update(bandchk_threshold_t=1.6),
    lambda data: data.update(metastable_ps=-1.0),
    lambda data: data.update(source=""),
])
def test_garbled_tables_fail(tmp_path, change):
    with pytest.raises(TablesError):
        Tables.load(garble(tmp_path, change))


def test_nan_fails(tmp_path):
    path = tmp_path / "nan.json"
    path.write_text(json.dumps(straight_tables().__dict__).replace('"fixed_ps": 400.0', '"fixed_ps": NaN'))
    with pytest.raises(TablesError):
        Tables.load(path)


@pytest.mark.parametrize("text", ["", "{", "[1, 2]"])
def test_unreadable_file_fails(tmp_path, text):
    path = tmp_path / "bad.json"
    path.write_text(text)
    with pytest.raises(TablesError):
        Tables.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TablesError):
        Tables.load(tmp_path / "none.json")


def test_committed_typical_tables_load():
    from pathlib import Path

    tables = Tables.load(Path(__file__).parent / "cases" / "model_tables_tt.json")
    assert tables.corner == "tt"
    assert tables.bandchk_threshold_t is not None
