"""Line and multiplexer bench: band delays, tap spacings and the fine delay at all 32 codes.

    python3 -m benches.line [CORNER]
"""

import sys

import numpy as np

from burtap import bench, measure
from benches import characterize

CELLS = ["rx", "dstage", "tapbuf", "bandchk", "mux16", "fine", "dac", "bbpd", "div4", "mon_xor"]


def main(argv):
    setting = bench.Setting("line", CELLS, argv[:1])
    tables = characterize.characterize(setting)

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
    figures = {}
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
    })


if __name__ == "__main__":
    main(sys.argv[1:])
