"""Deck pieces shared by the line, loop and swap benches."""

import numpy as np

FREQUENCY_MHZ = 533.0
EDGE_PS = 150.0
SOURCE_OHMS = 50.0
# EXT_CLK's first rising edge
REFERENCE_DELAY_PS = 200.0


def period_ps(frequency_mhz=FREQUENCY_MHZ):
    return 1e6 / frequency_mhz


def supply():
    return "vsupply vdd 0 {vdd}\n"


def reference(frequency_mhz=FREQUENCY_MHZ, swing="{vdd}", node="ext_clk"):
    """EXT_CLK from a 50 ohm source with 150 ps edges, as the controller's clock tree gives it."""
    period = period_ps(frequency_mhz)
    high = period / 2 - EDGE_PS
    return (f"vref ref_source 0 pulse(0 {swing} {REFERENCE_DELAY_PS:.0f}p {EDGE_PS}p {EDGE_PS}p {high:.3f}p "
            f"{period:.3f}p)\n"
            f"rref ref_source {node} {SOURCE_OHMS}\n")


def bit_pwl(name, node, changes, vdd_node="vdd"):
    """A control bit from a PWL source through a kit buffer, as the logic's output cell would drive it.

    changes is a list of (time_ps, level) with level 0 or 1, the first at time 0.
    """
    points = []
    last = None
    for time, level in changes:
        if last is None:
            points.append(f"0 {{{level}*vdd}}")
        elif level != last:
            points.append(f"{time:.1f}p {{{last}*vdd}} {time + 40:.1f}p {{{level}*vdd}}")
        last = level
    source = f"v{name} {name}_src 0 pwl({' '.join(points)})\n"
    return source + f"x{name}_buffer {node} {name}_src {vdd_node} 0 sg13g2_buf_1\n"


def code_bits(prefix, schedule, width):
    """Bits of a code that follows schedule, a list of (time_ps, code); bit 0 is the LSB."""
    lines = []
    for bit in range(width):
        changes = [(time, (code >> bit) & 1) for time, code in schedule]
        lines.append(bit_pwl(f"{prefix}{bit}", f"{prefix}{bit}", changes))
    return "".join(lines)


def gray(code):
    return code ^ (code >> 1)


def select_enables(schedule):
    """Leaf enables k0 to k15 and group enables g0 to g3 for a coarse code that follows schedule.

    schedule is a list of (time_ps, coarse) with coarse the binary code of the tap less one.
    The enabled leaf is the Gray code of coarse and its group the leaf's upper two bits, as
    retime's select latches hold them.
    """
    if not schedule or any(not 0 <= code <= 15 for _, code in schedule):
        raise ValueError(f"coarse codes must lie in 0 to 15: {schedule}")
    leaves = [(time, 1 << gray(code)) for time, code in schedule]
    groups = [(time, 1 << (gray(code) >> 2)) for time, code in schedule]
    return code_bits("k", leaves, 16) + code_bits("g", groups, 4)


def nearest_lock(path_at_code0, tap_times, fine_delays, period):
    """Tap and fine code that put RX_CLK to CLK360 closest to one period.

    path_at_code0[k] is the delay through tap k+1 at fine code 0. Returns a list of
    (coarse, fine_float) for every tap whose lock falls inside the fine range.
    """
    options = []
    for coarse, base in enumerate(path_at_code0):
        wanted = period - base
        if fine_delays[0] <= wanted <= fine_delays[-1]:
            fine = float(np.interp(wanted, fine_delays, np.arange(len(fine_delays))))
            options.append((coarse, fine))
    return options
