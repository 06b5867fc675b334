"""Layout of the fine cell: four inverters with the switched load beside node N2."""

import sys

import gdstk

from layout import devices as dev
from layout.devices import box, label, mos, tap, via

HEIGHT = 11.3
VSS_RAIL = (0.0, 0.5)
VDD_RAIL = (10.5, 11.0)
NMOS_Y = 1.0
PMOS_Y = 5.8
TRACK_Y = 4.75            # Metal2 tracks between the stages
C0_Y = 7.0                # Metal3 run of C0 over the inverters
LINE = 0.20               # gate lines on Metal1, drain lines on Metal2
GATE_VIA_SHIFT = 0.22     # keeps a gate via's Metal2 pad 0.21 from its own drain line


def stack(cell, x, y):
    """Metal1 to Metal3, with a Metal2 pad large enough for the area rule."""
    via(cell, x, y, 1)
    via(cell, x, y, 2)
    box(cell, dev.METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def to_rail(cell, device, strips, rail):
    for x in strips:
        if rail == "vss":
            box(cell, dev.METAL1, x - dev.STRIP / 2, VSS_RAIL[0], x + dev.STRIP / 2, device.strip_bottom)
        else:
            box(cell, dev.METAL1, x - dev.STRIP / 2, device.strip_top, x + dev.STRIP / 2, VDD_RAIL[1])


def inverter(cell, x, wn, wp):
    """Inverter column, NMOS gate up and PMOS gate down, joined by a Metal1 gate line and a Metal2 drain line."""
    n = mos(cell, "nmos", x, NMOS_Y, wn, 0.13, gate_side="top")
    p = mos(cell, "pmos", x, PMOS_Y, wp, 0.13, gate_side="bottom")
    to_rail(cell, n, n.sources(), "vss")
    to_rail(cell, p, p.sources(), "vdd")

    gate_x = n.gate[0]
    box(cell, dev.METAL1, gate_x - LINE / 2, n.gate[1], gate_x + LINE / 2, p.gate[1])

    drain_x = n.drains()[0]
    n_mid = (n.strip_bottom + n.strip_top) / 2
    p_mid = (p.strip_bottom + p.strip_top) / 2
    via(cell, drain_x, n_mid)
    via(cell, drain_x, p_mid)
    box(cell, dev.METAL2, drain_x - LINE / 2, n_mid, drain_x + LINE / 2, p_mid)
    return n, p, gate_x, drain_x


def gate_via(cell, stage):
    """Via onto an inverter's gate line, set left of the line so that the drain line can pass.

    The Metal1 under it is filled down to the NMOS gate pad, which leaves no notch under 0.18 um
    beside a tall NMOS.
    """
    n, _, gate_x, _ = stage
    x = gate_x - GATE_VIA_SHIFT
    via(cell, x, TRACK_Y)
    box(cell, dev.METAL1, x - 0.145, n.gate_pad[1], gate_x, TRACK_Y)
    return x


def pair_implant(cell, left, right):
    """One pSD over two neighbouring PMOS, whose own boxes would sit under 0.31 um apart."""
    p_left, p_right = left[1], right[1]
    box(cell, dev.PSD, p_left.left, PMOS_Y - dev.PSD_OVER_GATE, p_right.right,
        min(p_left.top, p_right.top) - dev.POLY_PAST_ACTIV + dev.PSD_OVER_GATE)


def track(cell, x0, x1, y=TRACK_Y, layer=dev.METAL2):
    box(cell, layer, x0, y - dev.TRACK / 2, x1, y + dev.TRACK / 2)


def draw():
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("fine")

    # gate-oxide load, two fingers of 8 um, every terminal but the gate on VDD
    load = mos(cell, "pmos", 0.6, 2.0, 16.0, 1.7, ng=2, gate_side="bottom")
    to_rail(cell, load, load.strips, "vdd")

    # reset device of C0
    reset = mos(cell, "nmos", load.right + 0.75, NMOS_Y, 2.7, 0.13, gate_side="top")
    to_rail(cell, reset, reset.sources(), "vss")

    # inverters 1 and 2
    x = reset.right + 0.75
    first = inverter(cell, x, 0.98, 1.96)
    second = inverter(cell, x + 1.41, 0.7, 1.2)
    pair_implant(cell, first, second)

    # series switch, drain in the middle on N2, placed right after inverter 2
    switch = mos(cell, "nmos", x + 1.41 + 0.81 + 0.75, NMOS_Y, 13.0, 0.13, ng=2, gate_side="top")

    # inverters 3 and 4
    x = switch.right + 0.75
    third = inverter(cell, x, 1.96, 2.8)
    fourth = inverter(cell, x + 1.41, 3.0, 4.2)
    pair_implant(cell, third, fourth)
    width = x + 1.41 + 0.81 + 0.6

    # N1 to inverter 2 and the reset gate
    reset_gate = reset.gate[0]
    box(cell, dev.METAL1, reset_gate - LINE / 2, reset.gate[1], reset_gate + LINE / 2, TRACK_Y)
    via(cell, reset_gate, TRACK_Y)
    track(cell, reset_gate, gate_via(cell, second))

    # N2, kept to one short track through the switch drain
    middle = switch.drains()[0]
    via(cell, middle, TRACK_Y)
    track(cell, second[3], gate_via(cell, third))

    # N3
    track(cell, third[3], gate_via(cell, fourth))

    # C0 on Metal3, from both switch sources over inverters 1 and 2 to the reset drain and the load gate
    reset_drain = reset.drains()[0]
    stack(cell, load.gate[0], load.gate[1])
    stack(cell, reset_drain, 2.5)
    for source in switch.sources():
        stack(cell, source, C0_Y)
    track(cell, load.gate[0], reset_drain + dev.TRACK / 2, load.gate[1], dev.METAL3)
    box(cell, dev.METAL3, reset_drain - dev.TRACK / 2, load.gate[1], reset_drain + dev.TRACK / 2, C0_Y)
    track(cell, reset_drain - dev.TRACK / 2, switch.sources()[-1], C0_Y, dev.METAL3)

    # rails, substrate tie and well tie
    box(cell, dev.METAL1, 0, VSS_RAIL[0], width, VSS_RAIL[1])
    box(cell, dev.METAL1, 0, VDD_RAIL[0], width, VDD_RAIL[1])
    tap(cell, "p", 0.3, VSS_RAIL[0] + 0.07, width - 0.6)
    tap(cell, "n", 0.3, VDD_RAIL[0] + 0.07, width - 0.6)

    # every PMOS well reaches up to the tie's well
    for left, right, bottom in wells(cell):
        box(cell, dev.NWELL, left, bottom, right, HEIGHT)
    box(cell, dev.NWELL, 0, VDD_RAIL[0] - 0.3, width, HEIGHT)

    # ports
    label(cell, dev.METAL1_TEXT, "IN", first[2], (NMOS_Y + PMOS_Y) / 2 + 0.4)
    label(cell, dev.METAL1_TEXT, "VFINE", *switch.gate)
    label(cell, dev.METAL2_TEXT, "OUT", fourth[3], TRACK_Y + 0.5)
    label(cell, dev.METAL1_TEXT, "VDD", width / 2, sum(VDD_RAIL) / 2)
    label(cell, dev.METAL1_TEXT, "VSS", width / 2, sum(VSS_RAIL) / 2)
    return lib


def wells(cell):
    """NWell boxes already drawn by the PMOS devices."""
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == dev.NWELL:
            (x0, y0), (x1, _) = polygon.bounding_box()
            found.append((x0, x1, y0))
    return found


if __name__ == "__main__":
    draw().write_gds(sys.argv[1])
