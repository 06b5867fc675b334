"""Line and multiplexer bench: band delays, tap spacings and the fine delay at all 32 codes.

    python3 -m benches.line [CORNER] [--plot FILE]

The tuning curves are always drawn into the run folder as tuning.png.
"""

import argparse
import sys

import numpy as np

from burtap import bench, measure, revision
from benches import bandchk, characterize

CELLS = ["rx", "dstage", "tapbuf", "bandchk", "mux16", "fine", "dac", "bbpd", "div4", "mon_xor"]


def plot(path, tables, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    left.plot(tables.fine_codes, tables.fine_delays, ".-")
    left.set_xlabel("fine code")
    left.set_ylabel("fine delay over code 0 (ps)")
    right.plot(np.arange(len(tables.band_delays)), tables.band_delays / tables.period, "o-")
    right.axhspan(1.05, 1.3, color="grey", alpha=0.2)
    right.set_xlabel("band")
    right.set_ylabel("line delay (T at 533 MHz)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?")
    parser.add_argument("--plot")
    arguments = parser.parse_args(argv)
    setting = bench.Setting("line", CELLS, [arguments.corner] if arguments.corner else [])
    tables = characterize.characterize(setting, options=characterize.KLU_OPTIONS)
    title = f"tuning curves, {setting.corner.name}, {revision.source(setting)}, commit {revision.commit()}"
    for path in [setting.folder / "tuning.png"] + ([arguments.plot] if arguments.plot else []):
        plot(path, tables, title)

    spacings = np.array([measure.tap_spacings(taps) for taps in tables.band_taps])
    fine = measure.fine_figures(tables.fine_path)
    try:
        swaps = [measure.swap_error(tables.fine_path, step) for step in spacings[tables.band]]
    except measure.MeasureError as error:
        # the other figures still stand, and the missing one fails its goal
        print(f"# swap error not measured: {error}")
        swaps = []
    print(f"# band delays ps: {' '.join(f'{delay:.1f}' for delay in tables.band_delays)}")
    print(f"# band steps: {' '.join(f'{ratio:.3f}' for ratio in tables.band_delays[1:] / tables.band_delays[:-1])}")
    print(f"# band {tables.band} taps ps: {' '.join(f'{time:.1f}' for time in tables.band_taps[tables.band])}")
    print(f"# line_long by band: {' '.join(map(str, tables.line_long))}")
    print(f"# fine delays ps: {' '.join(f'{delay:.1f}' for delay in tables.fine_delays)}")
    # the band check on the same line, as the search reads it
    taps = tables.band_taps[bandchk.BAND.get(setting.corner.process, 3)]
    check = bandchk.threshold(setting, 16 / 15 * (taps[15] - taps[0]))
    figures = {"bandchk_threshold_t": check["threshold_t"], "bandchk_alias": check["alias"]}
    if swaps:
        figures["swap_error_ps"] = max(swap.worst for swap in swaps)
        figures["ratio_spread"] = max(swap.ratio_high for swap in swaps) - min(swap.ratio_low for swap in swaps)
    bench.report({
        "cover_margin_pct": measure.cover_margin_pct(tables.band_delays),
        "overlap_pct": measure.overlap_pct(tables.band_delays),
        "fine_ratio": measure.fine_ratio(fine.range, tables.band_delays, spacings),
        "fine_range_ps": fine.range,
        "fine_step_max_ps": fine.max_step,
        "fine_step_min_ps": float(np.min(fine.steps)),
        "path_code0_ps": float(tables.fine_path[0] - tables.band_taps[tables.band][tables.select]),
        "rise_fall_ps": tables.rise_fall_ps(),
        "d7_over_d0": float(tables.band_delays[-1] / tables.band_delays[0]),
        **figures,
        "cpu_minutes": bench.cpu_minutes(),
    })


if __name__ == "__main__":
    main(sys.argv[1:])
