"""Filled fine codes of a mismatch sample against a sweep of all 32 codes in one run.

    python3 -m model.fillcheck [CORNER] [--seed N]
"""

import argparse
import sys

import numpy as np

from burtap import bench

from . import characterize


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--seed", type=int, default=9)
    arguments = parser.parse_args(argv)
    setting = bench.Setting("fillcheck", characterize.CELLS, [arguments.corner])
    setting.use_seed(arguments.seed)

    clock = characterize.PartClock()
    with clock("sample"):
        sample = characterize.measure_fine(setting, codes=characterize.SAMPLE_CODES, check_settling=False)[0]
    with clock("fill"):
        filled = characterize.fill_fine(setting, sample)
    with clock("all"):
        every = characterize.measure_fine(setting, check_settling=False)[0]

    missing = np.flatnonzero(np.isnan(sample))
    print(f"# filled codes {' '.join(map(str, missing))}: "
          + " ".join(f"{filled[code]:.2f}/{every[code]:.2f}" for code in missing) + " ps, filled/all")
    print("# simulator CPU minutes: " + ", ".join(f"{part} {minutes:.2f}" for part, minutes in clock.minutes().items()))
    kept = np.isfinite(sample)
    bench.report({"filled_diff_max_ps": float(np.max(np.abs(filled[missing] - every[missing]))),
                  "swept_diff_max_ps": float(np.max(np.abs(sample[kept] - every[kept]))),
                  "fill_minutes": clock.minutes()["fill"], "all_minutes": clock.minutes()["all"]})


if __name__ == "__main__":
    main(sys.argv[1:])
