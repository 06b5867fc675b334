"""SG13G2 layers, the few layout rules the block scripts draw to, and a MOS device with its contacts."""

from dataclasses import dataclass, field

import gdstk

# layer, datatype (the kit's KLayout layer properties)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)

# rules in um (SG13G2 layout rules)
GRID = 0.005
CONT_SIZE = 0.16           # Cnt.a
CONT_SPACE = 0.18          # Cnt.b
CONT_IN_ACTIV = 0.07       # Cnt.c
CONT_IN_POLY = 0.07        # Cnt.d
CONT_TO_GATE = 0.11        # Cnt.f
POLY_PAST_ACTIV = 0.18     # Gat.c
POLY_SPACE = 0.18          # Gat.b
ACTIV_SPACE = 0.21         # Act.b
METAL1_WIDTH = 0.16        # M1.a
METAL1_SPACE = 0.18        # M1.b
METAL1_END = 0.05          # M1.c1
VIA_SIZE = 0.19            # V1.a, Vn.a
VIA_SPACE = 0.22           # V1.b
VIA_IN_METAL1 = 0.01       # V1.c
VIA_IN_METAL = 0.005       # Vn.c
VIA_END = 0.05             # V1.c1, Vn.c1
METAL_WIDTH = 0.20         # Mn.a
METAL_SPACE = 0.21         # Mn.b
NWELL_OVER_PACTIV = 0.31   # NW.c
NWELL_TO_NACTIV = 0.31     # NW.d
PSD_OVER_ACTIV = 0.18      # pSD.c
PSD_OVER_GATE = 0.30       # pSD.i

# drawn widths of our own
STRIP = 0.26               # source and drain Metal1, wide enough for a via with its enclosure
TRACK = 0.26               # Metal2 and Metal3 tracks


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def contacts_along(length):
    """Number of contacts that fit in a column, with the Activ or poly enclosure at both ends."""
    return max(1, int((length - 2 * CONT_IN_ACTIV + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-9))


def contact_column(cell, x, y0, y1):
    """Contacts centred on x, spread evenly between y0 and y1 with their enclosure."""
    count = contacts_along(y1 - y0)
    used = count * CONT_SIZE + (count - 1) * CONT_SPACE
    start = (y0 + y1 - used) / 2
    for index in range(count):
        y = start + index * (CONT_SIZE + CONT_SPACE)
        box(cell, CONT, x - CONT_SIZE / 2, y, x + CONT_SIZE / 2, y + CONT_SIZE)


def via(cell, x, y, lower=1):
    """A via from Metal1 (lower=1) or Metal2 (lower=2) up, centred on (x, y), with landing pads both sides."""
    half = VIA_SIZE / 2
    box(cell, VIA1 if lower == 1 else VIA2, x - half, y - half, x + half, y + half)
    bottom = METAL1 if lower == 1 else METAL2
    top = METAL2 if lower == 1 else METAL3
    inside = VIA_IN_METAL1 if lower == 1 else VIA_IN_METAL
    box(cell, bottom, x - half - inside - 0.04, y - half - VIA_END, x + half + inside + 0.04, y + half + VIA_END)
    box(cell, top, x - half - VIA_END, y - half - 0.04, x + half + VIA_END, y + half + 0.04)


@dataclass
class Mos:
    """Where a drawn device's terminals are: strip x centres alternate source, drain, source and so on."""
    strips: list
    strip_bottom: float
    strip_top: float
    gate: tuple                 # centre of the gate contact's Metal1 pad
    gate_pad: tuple             # x0, y0, x1, y1 of that pad
    left: float
    right: float
    bottom: float
    top: float
    fingers: list = field(default_factory=list)

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]


def mos(cell, kind, x, y, w, l, ng=1, gate_side="top"):
    """A sg13_lv device with its Activ's lower left at (x, y), ng fingers along x, each w/ng wide.

    The gates are joined by a poly bar on gate_side with contacts, and every source and drain
    has a Metal1 strip over its contact column. A PMOS gets its pSD and NWell.
    """
    finger = snap(w / ng)
    pitch = CONT_SIZE + 2 * CONT_TO_GATE + l
    length = 2 * (CONT_IN_ACTIV + CONT_SIZE + CONT_TO_GATE) + ng * l + (ng - 1) * (CONT_SIZE + 2 * CONT_TO_GATE)
    box(cell, ACTIV, x, y, x + length, y + finger)

    strips, fingers = [], []
    first = x + CONT_IN_ACTIV + CONT_SIZE / 2
    strip_bottom = y + CONT_IN_ACTIV - METAL1_END
    strip_top = y + finger - CONT_IN_ACTIV + METAL1_END
    for index in range(ng + 1):
        centre = first + index * pitch
        contact_column(cell, centre, y, y + finger)
        box(cell, METAL1, centre - STRIP / 2, strip_bottom, centre + STRIP / 2, strip_top)
        strips.append(snap(centre))
    for index in range(ng):
        gate_left = first + CONT_SIZE / 2 + CONT_TO_GATE + index * pitch
        fingers.append(snap(gate_left + l / 2))
        box(cell, GATPOLY, gate_left, y - POLY_PAST_ACTIV, gate_left + l, y + finger + POLY_PAST_ACTIV)

    # poly bar and gate contacts
    bar = CONT_SIZE + 2 * CONT_IN_POLY
    gate_x0 = first + CONT_SIZE / 2 + CONT_TO_GATE
    gate_x1 = gate_x0 + (ng - 1) * pitch + l
    if gate_x1 - gate_x0 < bar:
        middle = (gate_x0 + gate_x1) / 2
        gate_x0, gate_x1 = middle - bar / 2, middle + bar / 2
    if gate_side == "top":
        bar_y0 = y + finger + POLY_PAST_ACTIV
    else:
        bar_y0 = y - POLY_PAST_ACTIV - bar
    box(cell, GATPOLY, gate_x0, bar_y0, gate_x1, bar_y0 + bar)
    centre_x = (gate_x0 + gate_x1) / 2
    count = max(1, int((gate_x1 - gate_x0 - 2 * CONT_IN_POLY + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-9))
    used = count * CONT_SIZE + (count - 1) * CONT_SPACE
    for index in range(count):
        cx = centre_x - used / 2 + index * (CONT_SIZE + CONT_SPACE)
        box(cell, CONT, cx, bar_y0 + CONT_IN_POLY, cx + CONT_SIZE, bar_y0 + CONT_IN_POLY + CONT_SIZE)
    pad = (centre_x - max(used, 0.26) / 2 - 0.02, bar_y0 + CONT_IN_POLY - METAL1_END,
           centre_x + max(used, 0.26) / 2 + 0.02, bar_y0 + CONT_IN_POLY + CONT_SIZE + METAL1_END)
    box(cell, METAL1, *pad)

    bottom = min(y - POLY_PAST_ACTIV, bar_y0)
    top = max(y + finger + POLY_PAST_ACTIV, bar_y0 + bar)
    if kind == "pmos":
        box(cell, PSD, x - PSD_OVER_ACTIV, y - PSD_OVER_GATE, x + length + PSD_OVER_ACTIV, y + finger + PSD_OVER_GATE)
        box(cell, NWELL, x - NWELL_OVER_PACTIV, y - NWELL_OVER_PACTIV, x + length + NWELL_OVER_PACTIV,
            y + finger + NWELL_OVER_PACTIV)
    return Mos(strips, snap(strip_bottom), snap(strip_top), (snap(centre_x), snap((pad[1] + pad[3]) / 2)),
               tuple(snap(value) for value in pad), x, snap(x + length), snap(bottom), snap(top), fingers)


def tap(cell, kind, x, y, width, height=0.36):
    """A substrate tie (kind 'p', in pSD) or a well tie (kind 'n', which the caller's NWell must enclose)."""
    box(cell, ACTIV, x, y, x + width, y + height)
    count = contacts_along(width)
    used = count * CONT_SIZE + (count - 1) * CONT_SPACE
    start = x + (width - used) / 2
    for index in range(count):
        cx = start + index * (CONT_SIZE + CONT_SPACE)
        box(cell, CONT, cx, y + (height - CONT_SIZE) / 2, cx + CONT_SIZE, y + (height + CONT_SIZE) / 2)
    box(cell, METAL1, x, y + (height - CONT_SIZE) / 2 - METAL1_END, x + width, y + (height + CONT_SIZE) / 2 + METAL1_END)
    if kind == "p":
        box(cell, PSD, x - PSD_OVER_ACTIV, y - PSD_OVER_ACTIV, x + width + PSD_OVER_ACTIV, y + height + PSD_OVER_ACTIV)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))
