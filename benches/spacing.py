"""Edge spacing bench: every tap through the multiplexer and fine cell, one reference cycle each.

    python3 -m benches.spacing [CORNER] [--seed N]
"""

import argparse
import sys
import time

import numpy as np

from burtap import bench, measure
from benches import core
from benches.characterize import FINE_WRITTEN, KLU_OPTIONS, _edge_after, _tap_times, path_deck

CELLS = ["rx", "dstage", "tapbuf", "bandchk", "mux16", "fine", "dac", "bbpd", "mon_xor"]
FINE_CODE = 16
MAX_STEP_PS = 20
# The receiver drops the source's first edge, and the taps read the same within 0.5 ps from its first edge
# on, so the second RX_CLK edge is the first launch.
WARMUP_CYCLES = 2
# A select change must sit this far inside the time when both its taps are low at the multiplexer, so that
# neither tap's edge is still passing a leaf while the enables move.
MARGIN_PS = 100.0

# Band and timing guesses, by process. The band is the one the band search stops on at 533 MHz, the first
# whose line reaches 1.067T. At ss that is band 1, whose taps lie 137 ps apart in this bench's nominal run,
# so the line is about 1.17T. The times only place the select changes, and every run checks where they
# landed. The row is held at ss alone, so the other processes have no entry yet.
TIMING = {
    #     band, RX_CLK rise after the source's, TAP1, tap spacing, tap buffer, enable buffer (ps)
    "ss": (1, 180.0, 160.0, 137.0, 80.0, 110.0),
}


def schedule(process, period):
    """Select schedule, the first launch the run reads, and the stop time, all in ps.

    Tap k is read on the k-th launch, and the select moves to tap k+1 in the middle of the time when both
    taps are low at the multiplexer, which lies 3T/4 plus half a tap spacing after tap k rises there. The
    changes therefore come one reference cycle and one tap spacing apart.
    """
    if process not in TIMING:
        raise measure.MeasureError(f"no band or timing for process {process}; the bench has {', '.join(TIMING)}")
    band, receiver, first_tap, spacing, tap_buffer, enable_buffer = TIMING[process]
    first_launch = 200.0 + core.EDGE_PS / 2 + receiver + WARMUP_CYCLES * period
    changes = [(0.0, 0)]
    for coarse in range(1, 16):
        leaf = first_launch + (coarse - 1) * period + first_tap + (coarse - 1) * spacing + tap_buffer
        changes.append((leaf + 0.75 * period + spacing / 2 - enable_buffer, coarse))
    stop = first_launch + 15 * period + first_tap + 15 * spacing + period
    return band, changes, first_launch, stop


def changed_enables(old, new):
    """Enable nodes that move when the select goes from coarse code old to new."""
    nodes = [f"k{core.gray(old)}", f"k{core.gray(new)}"]
    if core.gray(old) >> 2 != core.gray(new) >> 2:
        nodes += [f"g{core.gray(old) >> 2}", f"g{core.gray(new) >> 2}"]
    return nodes


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?")
    parser.add_argument("--seed", type=int, help="mismatch seed, by hand only")
    arguments = parser.parse_args(argv)
    setting = bench.Setting("spacing", CELLS, [arguments.corner] if arguments.corner else [])
    if arguments.seed is not None:
        if setting.signoff:
            raise SystemExit("--seed is for runs by hand; the sign-off command gives its own mismatch header")
        setting.use_seed(arguments.seed)
    started = time.monotonic()

    # one run, select stepped through all sixteen taps
    period = core.period_ps()
    band, changes, first_launch, stop = schedule(setting.corner.process, period)
    probes = ["muxout"] + [f"xpath.tb{k}" for k in range(1, 17)] + [f"k{leaf}" for leaf in range(16)]
    probes += [f"g{group}" for group in range(4)]
    # div4 only loads RX_CLK, which every tap shares, and it slows the run by about 30%, so it is left out
    text, period = path_deck(setting, core.FREQUENCY_MHZ, [(0, band)], changes, [(0, FINE_CODE)], stop,
                             MAX_STEP_PS, KLU_OPTIONS, probes, divider=False, written=FINE_WRITTEN)
    setting.run(text, "spacing", minutes=10)
    names = FINE_WRITTEN + probes
    times, columns = measure.load_wrdata(setting.folder / "path.txt", [f"v({name})" for name in names])
    columns = {name: columns[f"v({name})"] for name in names}
    vdd = setting.vdd

    found_edges = {}

    def edges(node, direction):
        if (node, direction) not in found_edges:
            found_edges[node, direction] = measure.crossings(times, columns[node], vdd / 2, direction, 0.02 * vdd)
        return found_edges[node, direction]

    # each tap's launch, its arrival and the CLK360 edge it makes
    rx = edges("rx_clk", "rise")
    launches = rx[rx > first_launch - period / 4][:16]
    if launches.size != 16 or launches[0] > first_launch + period / 4:
        raise measure.MeasureError(f"expected sixteen RX_CLK edges from {first_launch:.0f} ps, found "
                                   f"{launches.size} starting at {launches[:1]}")
    arrivals = np.array([launch + _tap_times(times, columns, launch, vdd)[k]
                         for k, launch in enumerate(launches)])
    clk360 = edges("clk360", "rise")
    delays = measure.tap_launch_delays(launches, arrivals, clk360, period)
    found = measure.edge_spacing(delays)

    # the select changes against the taps at the multiplexer inputs
    margins = []
    for (_, old), (moved, new) in zip(changes[:-1], changes[1:]):
        change = [crossing for node in changed_enables(old, new) for direction in ("rise", "fall")
                  for crossing in edges(node, direction) if moved < crossing < moved + period / 2]
        if len(change) != len(changed_enables(old, new)):
            raise measure.MeasureError(f"{len(change)} enable crossings where the select moves from coarse "
                                       f"{old} to {new}, expected {len(changed_enables(old, new))}")
        for tap in (old + 1, new + 1):
            node = f"xpath.tb{tap}"
            margins.append(measure.high_margin(edges(node, "rise"), edges(node, "fall"), min(change), max(change)))
    if min(margins) < MARGIN_PS:
        raise measure.MeasureError(f"a select change lands {min(margins):.0f} ps from a tap edge at the "
                                   f"multiplexer, under {MARGIN_PS:.0f} ps")

    # each part's share of the spacing
    buffered = np.array([_edge_after(edges(f"xpath.tb{k + 1}", "fall"), arrival)
                         for k, arrival in enumerate(arrivals)])
    muxout = np.array([_edge_after(edges("muxout", "rise"), leaf) for leaf in buffered])
    parts = {"line": arrivals - launches, "tap buffers": buffered - arrivals, "multiplexer": muxout - buffered,
             "fine cell": launches + delays - muxout}

    worst = found.worst
    source = "header" if arguments.seed is None else f"seed {arguments.seed},"
    print(f"# band {band}, fine code {FINE_CODE}, {source} {setting.header_file}")
    print(f"# tap delays ps: {' '.join(f'{delay:.1f}' for delay in delays)}")
    print(f"# spacings ps: {' '.join(f'{spacing:.2f}' for spacing in found.spacings)}")
    print(f"# spacing_mean_ps = {found.mean:.3f}")
    print(f"# worst spacing: taps {worst + 1} to {worst + 2}, {found.spacings[worst]:.2f} ps")
    shares = ", ".join(f"{name} {measure.spacing_deviation(values):.2f}" for name, values in parts.items())
    print(f"# deviation by part ps: {shares}")
    shares = ", ".join(f"{name} {np.diff(values)[worst] - np.mean(np.diff(values)):+.2f}"
                       for name, values in parts.items())
    print(f"# worst spacing by part ps: {shares}")
    print(f"# least select change margin ps: {min(margins):.0f}")
    print(f"# minutes: {(time.monotonic() - started) / 60:.2f}")
    bench.report({"dev_max_ps": found.dev_max, "cpu_minutes": bench.cpu_minutes()})


if __name__ == "__main__":
    main(sys.argv[1:])
