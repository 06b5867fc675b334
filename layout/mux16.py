"""mux16 layout: four identical groups of four leaves, mirrored two by two around a short OUT track."""

import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import gdstk

from layout.devices import (ACTIV, CONT, CONT_IN_ACTIV, CONT_SIZE, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT,
                            METAL3, METAL3_TEXT, NWELL, PSD, TRACK, box, contact_column, label, mos, tap, via)

SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "mux16.spice"

# rows: NMOS tops at y = 0 and PMOS bottoms at PMOS_BOTTOM, gate contacts face the channel between
PMOS_BOTTOM = 1.3
CHANNEL = 0.65               # A track
VSS_RAIL = (-2.2, -1.7)
VDD_RAIL = (PMOS_BOTTOM + 2.0, PMOS_BOTTOM + 2.5)  # clear of the 1.2 um leaf PMOS's gate pad
OUT_TRACK = sum(VDD_RAIL) / 2  # the upper row is mirrored about this line
BOTTOM = -2.6                # IN, K and G pins

REACH = 0.3                  # extra source diffusion of the transmission gate
LEAF_PITCH = 2.2 + REACH
TG_OFFSET = 1.15             # transmission gate right of the enable inverter
STAGE = 4 * LEAF_PITCH       # XN under XP
ENABLE = STAGE + 1.6         # XE
HOLD = ENABLE + 2.5          # XH
G_COLUMN = HOLD + 1.3
PITCH = G_COLUMN + 0.6       # the right column is mirrored about this line


def stack(cell, x, y):
    """Via1 and Via2 on one spot, the Metal2 between grown to its minimum area."""
    via(cell, x, y, lower=1)
    via(cell, x, y, lower=2)
    box(cell, METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def vertical(cell, layer, x, y0, y1, width=TRACK):
    box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def horizontal(cell, layer, y, x0, x1, width=TRACK):
    box(cell, layer, x0, y - width / 2, x1, y + width / 2)


def strip_to(cell, device, x, y):
    """Extend the Metal1 strip centred on x to the rail edge at y."""
    box(cell, METAL1, x - 0.13, device.strip_bottom if y < device.strip_bottom else device.strip_top,
        x + 0.13, y)


def pass_device(cell, kind, x, y, w, gate_side):
    """A transmission gate device whose source contacts sit REACH further from the gate than mos() puts them.

    At mos() spacing the source and drain columns face each other 0.25 um apart in Metal1, and
    that carries most of the coupling from an input into A.
    """
    device = mos(cell, kind, x + REACH, y, w, 0.13, gate_side=gate_side)
    old = device.sources()[0]
    drawn = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) in (CONT, METAL1)]
    for polygon in drawn:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x0 >= old - 0.14 and x1 <= old + 0.14 and y0 >= device.bottom and y1 <= device.top:
            cell.remove(polygon)
    source = x + CONT_IN_ACTIV + CONT_SIZE / 2
    box(cell, ACTIV, x, y, x + REACH + 0.2, y + w)
    contact_column(cell, source, y, y + w)
    box(cell, METAL1, source - 0.13, device.strip_bottom, source + 0.13, device.strip_top)
    return replace(device, strips=[source] + device.strips[1:], left=x)


def leaf(cell, x):
    """Enable inverter (XD) and transmission gate (XL) of one leaf, and its wires to the group."""
    dn = mos(cell, "nmos", x, -0.4, 0.4, 0.13, gate_side="top")
    dp = mos(cell, "pmos", x, PMOS_BOTTOM, 0.8, 0.13, gate_side="bottom")
    xl = x + TG_OFFSET
    ln = pass_device(cell, "nmos", xl, -0.7, 0.7, gate_side="bottom")
    lp = pass_device(cell, "pmos", xl, PMOS_BOTTOM, 1.2, gate_side="top")

    # enable inverter, sources to the rails and drains joined right of the gate contacts
    strip_to(cell, dn, dn.sources()[0], VSS_RAIL[1])
    strip_to(cell, dp, dp.sources()[0], VDD_RAIL[0])
    box(cell, METAL1, dn.gate_pad[0], dn.gate_pad[1], dn.gate_pad[2], dp.gate_pad[3])
    kb = dn.drains()[0] + 0.09
    box(cell, METAL1, kb, dn.strip_bottom, kb + 0.2, lp.gate_pad[3])
    box(cell, METAL1, kb, lp.gate_pad[1], lp.gate_pad[2], lp.gate_pad[3])

    # transmission gate, IN on the left strips and A on the right
    # A crosses between the devices on Metal3 and its stacks sit clear of the IN stack. Each
    # input couples into its group's A node, and the next tap's edge then speeds up the
    # selected one, for every leaf but the group's last.
    source, drain = ln.sources()[0], ln.drains()[0]
    box(cell, METAL1, source - 0.13, ln.strip_bottom, source + 0.13, lp.strip_top)
    stack(cell, source, -0.43)
    vertical(cell, METAL3, source, BOTTOM, -0.43)
    stack(cell, drain, 0.07)
    stack(cell, drain, PMOS_BOTTOM + 0.3)
    vertical(cell, METAL3, drain, 0.07, PMOS_BOTTOM + 0.3)

    # K: one column from the bottom edge past the transmission gate's NMOS
    k = dn.gate[0]
    via(cell, k, CHANNEL)
    via(cell, ln.gate[0], ln.gate[1])
    box(cell, METAL1, ln.gate[0] - 0.18, ln.gate[1] - 0.145, ln.gate[0] + 0.18, ln.gate[1] + 0.145)
    horizontal(cell, METAL2, ln.gate[1], k - TRACK / 2, ln.gate[0])
    vertical(cell, METAL2, k, BOTTOM, CHANNEL)
    return source, drain, k


def output_stage(cell):
    """XP over XN sharing the A contact, XE with its OUT strips joined below, XH holding A."""
    xp = mos(cell, "pmos", STAGE, PMOS_BOTTOM, 2.4, 0.13, ng=2, gate_side="bottom")
    xn = mos(cell, "nmos", STAGE, -1.0, 2.0, 0.13, ng=2, gate_side="top")
    xe = mos(cell, "nmos", ENABLE, -1.0, 2.0, 0.13, ng=2, gate_side="top")
    xh = mos(cell, "pmos", HOLD, PMOS_BOTTOM, 0.5, 0.13, gate_side="bottom")

    # A
    box(cell, METAL1, xn.gate_pad[0], xn.gate_pad[1], xp.gate_pad[2], xp.gate_pad[3])
    stack(cell, xp.gate[0], CHANNEL)
    stack(cell, xh.sources()[0], PMOS_BOTTOM + 0.25)
    vertical(cell, METAL3, xh.sources()[0], CHANNEL, PMOS_BOTTOM + 0.25)

    # A VSS finger from XN's first source screens the last leaf's input from the A gates, which
    # would otherwise give that input more coupling into A than the other three have.
    box(cell, METAL1, xn.sources()[0] - 0.215, xn.strip_bottom, xn.sources()[0] - 0.055, xp.strip_bottom - 0.18)

    # rails
    for column in xp.sources():
        strip_to(cell, xp, column, VDD_RAIL[0])
    for column in xn.sources():
        strip_to(cell, xn, column, VSS_RAIL[1])
    strip_to(cell, xh, xh.drains()[0], VDD_RAIL[0])

    # Q, XN's drain to the middle strip of XE
    q = -1.3
    for device in (xn, xe):
        via(cell, device.drains()[0], -0.5)
        vertical(cell, METAL2, device.drains()[0], q - TRACK / 2, -0.5)
    horizontal(cell, METAL2, q, xn.drains()[0], xe.drains()[0])

    # OUT from XP's drain and from XE's outer strips, joined under XE
    out_xe = ENABLE + 1.85
    for column in xe.sources():
        box(cell, METAL1, column - 0.13, -1.4, column + 0.13, xe.strip_bottom)
    box(cell, METAL1, xe.sources()[0] - 0.13, -1.4, out_xe, -1.2)
    via(cell, out_xe, q)
    vertical(cell, METAL2, out_xe, q, OUT_TRACK)
    via(cell, out_xe, OUT_TRACK, lower=2)
    via(cell, xp.drains()[0], PMOS_BOTTOM + 0.6)
    vertical(cell, METAL2, xp.drains()[0], PMOS_BOTTOM + 0.6, OUT_TRACK)
    via(cell, xp.drains()[0], OUT_TRACK, lower=2)

    # G to XE and XH, out at the bottom edge right of XH
    box(cell, METAL1, xe.gate_pad[0], xe.gate_pad[1], G_COLUMN + 0.145, xe.gate_pad[3])
    box(cell, METAL1, xh.gate_pad[0], xe.gate_pad[1], xh.gate_pad[2], xh.gate_pad[3])
    via(cell, G_COLUMN, xe.gate[1])
    vertical(cell, METAL2, G_COLUMN, BOTTOM, xe.gate[1])
    return xh.sources()[0], xp.drains()[0]


def group(library):
    cell = library.new_cell("mux16_group")
    inputs, drains, enables = [], [], []
    for position in range(4):
        pin, drain, k = leaf(cell, position * LEAF_PITCH)
        inputs.append(pin)
        drains.append(drain)
        enables.append(k)
    hold, out_start = output_stage(cell)
    horizontal(cell, METAL3, CHANNEL, 0, hold + 0.145)

    # rails, taps, wells and the OUT segment, which meet their mirror images
    box(cell, METAL1, 0, VSS_RAIL[0], PITCH, VSS_RAIL[1])
    box(cell, METAL1, 0, VDD_RAIL[0], PITCH, VDD_RAIL[1])
    for index in range(7):
        x = 0.3 + 2.1 * index
        tap(cell, "p", x, VSS_RAIL[0] + 0.07, 1.5)
        tap(cell, "n", x, VDD_RAIL[0] + 0.07, 1.5)
    box(cell, NWELL, 0, PMOS_BOTTOM - 0.31, PITCH, VDD_RAIL[1] + 0.25)
    box(cell, PSD, 0, PMOS_BOTTOM - 0.30, PITCH, PMOS_BOTTOM + 1.5)
    box(cell, PSD, 0, VSS_RAIL[0] - 0.11, PITCH, VSS_RAIL[1] + 0.11)
    horizontal(cell, METAL3, OUT_TRACK, out_start - 0.145, PITCH)
    return cell, inputs, enables


def leaves_by_group():
    """Per group A0..A3, its leaves' (K, IN) in schematic order."""
    groups = {}
    for line in SCHEMATIC.read_text().splitlines():
        match = re.match(r"XL\d+N\s+A(\d)\s+(K\d+)\s+(IN\d+)\s", line)
        if match:
            groups.setdefault(int(match[1]), []).append((match[2], match[3]))
    if sorted(groups) != [0, 1, 2, 3] or any(len(leaves) != 4 for leaves in groups.values()):
        raise SystemExit(f"unexpected leaves in {SCHEMATIC}: {groups}")
    return groups


def build(path):
    library = gdstk.Library()
    unit, inputs, enables = group(library)
    top = library.new_cell("mux16")
    groups = leaves_by_group()

    # Groups sit in two rows of two with their output stages at the middle, so the OUT track
    # only spans the four stages. Every group then sees the same neighbours.
    order = sorted(groups, key=lambda g: min(int(name[2:]) for _, name in groups[g]))
    for position, g in enumerate(order):
        right, upper = position % 2, position // 2
        top.add(gdstk.Reference(unit, (2 * PITCH * right, 2 * OUT_TRACK * upper),
                                rotation=math.pi * right, x_reflection=bool(right) != bool(upper)))

        def place(x, y):
            return (2 * PITCH - x if right else x), (2 * OUT_TRACK - y if upper else y)

        pin = BOTTOM + 0.1
        leaves = sorted(groups[g], key=lambda pair: int(pair[1][2:]))
        for slot, (k, name) in enumerate(leaves):
            label(top, METAL3_TEXT, name, *place(inputs[slot], pin))
            label(top, METAL2_TEXT, k, *place(enables[slot], pin))
        label(top, METAL2_TEXT, f"G{g}", *place(G_COLUMN, pin))

    # VSS rails of both rows, joined between the G columns
    rails = (sum(VSS_RAIL) / 2, 2 * OUT_TRACK - sum(VSS_RAIL) / 2)
    vertical(top, METAL2, PITCH, *rails)
    for y in rails:
        via(top, PITCH, y)

    label(top, METAL3_TEXT, "OUT", PITCH, OUT_TRACK)
    label(top, METAL1_TEXT, "VDD", 0.1, OUT_TRACK)
    label(top, METAL1_TEXT, "VSS", 0.1, rails[0])

    top.flatten()
    library.remove(unit)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mux16.gds")
