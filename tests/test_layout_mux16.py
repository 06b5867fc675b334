"""The multiplexer's drawing: one top cell with every port of the schematic labelled on metal."""

import gdstk

from layout import devices as dev
from layout import mux16

PORTS = ([f"IN{k}" for k in range(1, 17)] + [f"K{k}" for k in range(16)] + [f"G{g}" for g in range(4)]
         + ["OUT", "VDD", "VSS"])
METAL_TEXT = {dev.METAL1_TEXT, dev.METAL2_TEXT, dev.METAL3_TEXT}


def test_top_cell_and_ports(tmp_path):
    mux16.build(tmp_path / "mux16.gds")
    library = gdstk.read_gds(tmp_path / "mux16.gds")
    (top,) = library.top_level()
    assert top.name == "mux16"
    assert sorted(item.text for item in top.labels) == sorted(PORTS)
    assert {(item.layer, item.texttype) for item in top.labels} <= METAL_TEXT
    assert not top.references


def test_ports_match_the_schematic():
    header = mux16.SCHEMATIC.read_text().split(".subckt mux16", 1)[1].split("\n*", 1)[0]
    assert sorted(header.replace("+", " ").split()) == sorted(PORTS)
