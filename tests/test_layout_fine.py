"""The fine cell's drawing: top cell, port labels and the devices' gates."""

from layout import devices as dev
from layout import fine


def test_top_cell_and_ports():
    library = fine.draw()
    (top,) = library.top_level()
    assert top.name == "fine"
    found = {(item.text, item.layer, item.texttype) for item in top.labels}
    assert found == {("IN", *dev.METAL1_TEXT), ("VFINE", *dev.METAL1_TEXT), ("OUT", *dev.METAL2_TEXT),
                     ("VDD", *dev.METAL1_TEXT), ("VSS", *dev.METAL1_TEXT)}


def test_gate_fingers():
    (top,) = fine.draw().top_level()
    gates = []
    for polygon in top.polygons:
        if (polygon.layer, polygon.datatype) == dev.GATPOLY:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            gates.append((round(x1 - x0, 3), round(y1 - y0 - 2 * dev.POLY_PAST_ACTIV, 3)))

    # gate poly of each finger is l wide and w/ng plus its end caps tall; the bars are shorter
    fingers = sorted(gate for gate in gates if gate[1] > 0.5)
    assert fingers == sorted([(0.13, 0.98), (0.13, 1.96), (0.13, 0.7), (0.13, 1.2), (0.13, 1.96), (0.13, 2.8),
                              (0.13, 3.0), (0.13, 4.2), (0.13, 6.5), (0.13, 6.5), (1.7, 8.0), (1.7, 8.0),
                              (0.13, 2.7)])
