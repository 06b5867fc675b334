# Layout of mux16 and fine

Two blocks are drawn: the multiplexer and the fine cell, because the edge
spacing, the band cover and the fine range are judged with their wires. Each is
one short gdstk script (`layout/mux16.py`, `layout/fine.py`) that places the
schematic's devices with `layout/devices.py` and wires them with straight
tracks. `make layout` writes `build/gds/mux16.gds` and `build/gds/fine.gds`.
The sign-off configurations `signoff/mux16.toml` and `signoff/fine.toml` run
the kit's KLayout DRC deck, LVS by Magic and netgen, and a capacitance-only
extraction, and `signoff/burtap.toml` gives both blocks their `layout` key, so
that the line, loop, step, swap, ripple, spacing and model benches simulate
the extracted netlists. The wires between blocks (tap buffers to the
multiplexer, MUXOUT, VFINE, CLK360) stay as estimated `cparasitic` loads in
`cells/path.spice` and the decks. The figures below are from the sign-off
run of commit 91d07f3 on the extracted layouts, except those of mux16, which
come from `signoff run signoff/mux16.toml` on commit 53a71c9, where its leaf
PMOS grew to 1.2 um and the VDD rail moved up 0.3 um to clear their gate
pads (OUT's capacitance read by `python -m layout.netcaps` on that run's
extracted netlist).

## Devices

`layout/devices.py` holds the layer numbers of the kit's KLayout layer
properties, the rules we draw to (SG13G2 layout rules), and one MOS device:
fingers along x, a contact column and a 0.26 um Metal1 strip on every source
and drain, the gates joined by a contacted poly bar above or below, and for a
PMOS its pSD 0.30 um past the gate (pSD.i) and its NWell. Netgen merges the
fingers of a device into the schematic's `ng`, and the fine cell's 16 um
gate-oxide load is drawn as two fingers of 8 um.

## mux16

![mux16](plots/layout_mux16.png)

One group of four leaves with its output-stage pair and hold device is drawn
once and placed four times, mirrored two by two, with the four output stages
in the middle on one short OUT track (Metal3) over the VDD rail. The inputs
enter at the outer edges on Metal3 in tap order, and K and G leave beside them
on Metal2. Because extraction gives capacitance only, equal wires mean equal
net capacitance. The four groups are exact copies, and the extracted inputs
agree within a few percent (`python -m layout.netcaps` reads them).

The group node A crosses the pass devices on Metal3, away from the input
columns, and the input contacts sit 0.3 um further from the gate than the
device's default. The multiplexer takes about 240 ps, more than the 137 ps
between taps, so while the selected edge is still on its way the group's next
input falls and kicks A through any coupling between them. The last leaf of a
group has no such next input, and a coupling of 0.4 fF made it 4 ps late on
every group (Design failures, Layout). The drawn layout brings the coupling to
0.15 fF.

| Figure | Value |
| --- | --- |
| Size | 32.6 um by 12.3 um, 401.23 um² |
| Wiring capacitance on OUT | 9.13 fF |
| Spread of the sixteen tap-to-OUT rising delays (row `rise_spread`, at most 3 ps) | 0.23, 0.35 and 0.16 ps at tt, ss and ff |

## fine

![fine](plots/layout_fine.png)

From left to right: the gate-oxide load, its reset device, the first two
inverters, the two-finger switch, and the last two inverters. The switch sits
beside the second inverter, so the tuned node N2 carries 4.1 fF of wire, of
which 2.3 fF is the side coupling between the switch's shared drain and its
two source strips. The load's node C0 runs on Metal3.

| Figure | Value |
| --- | --- |
| Size | 15.2 um by 11.4 um, 173.77 um² |
| Wiring capacitance | 17.94 fF |
| Fine range of the cell alone (row `fine_range`, at least 186 ps) | 246.9, 319.7 and 203.6 ps at tt, ss and ff |

The fine cell's row drives VFINE through a kit resistor equal to the DAC's
output resistance from the DAC's code-0 and code-31 voltages at each corner,
measured by the block deck `benches/blocks/fine_drive.sp`.

## Planted layout fault

`tests/faults/fine_switch_source.patch` draws the via stack to C0 on only one
of the switch's two source fingers, a slip of the script's loop. LVS finds
seven NMOS against six and an unmatched N2.
