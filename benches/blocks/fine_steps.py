"""Fine delay against code at the process skews, from the fine and dline block decks.

    python3 -m benches.blocks.fine_steps [-j N] [--corner NAME ...] [--plot FILE] [--markdown FILE]
"""

import argparse
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from burtap import bench, blocks, kit, measure, revision

CORNERS = ["tt", "ss", "ss_cold", "ff", "ff_hot_low",
           "sf_cold_low", "sf_cold_high", "sf_hot_low", "sf_hot_high",
           "fs_cold_low", "fs_cold_high", "fs_hot_low", "fs_hot_high"]
FINE_DECK = blocks.DECKS / "fine.sp"
LINE_DECK = blocks.DECKS / "dline.sp"
OUT = kit.ROOT / "build" / "fine_steps"
PLOT = kit.ROOT / "build" / "plots" / "fine_steps.png"
CODES = 32
BANDS = 8
TAPS = 16
PERIOD_PS = 1e6 / 533.0

# Limits of the fine_step, fine_range, fine_over_coarse and swap_window rows. A step must stay under 20 ps,
# so one of exactly 20 ps is a miss here.
STEP_LIMIT_PS = 20.0
SWAP_LIMIT_PS = 25.0
RANGE_LIMIT_PS = 186.0
COARSE_LIMIT = 1.1

# exit status when every corner ran and some missed, so that a plot can still be kept
MISSED = 3


class StepsError(measure.MeasureError):
    pass


class Steps(NamedTuple):
    corner: str
    delays: np.ndarray
    vfine: np.ndarray
    steps: np.ndarray
    range: float
    step_max: float
    step_max_code: int
    step_min: float
    step_min_code: int
    bands: tuple
    coarse: float
    coarse_band: int
    range_over_coarse: float
    swap: float
    swap_coarse: float
    ratio_low: int
    ratio_high: int
    misses: tuple


# Parsing

def _number(values, name, where):
    if name not in values:
        raise StepsError(f"{where}: no measure {name}")
    value = values[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StepsError(f"{where}: measure {name} is not a finite number: {value!r}")
    return float(value)


def fine_table(values):
    """Rising MUXOUT to CLK360 delay in ps and VFINE in V at the 32 codes, from the fine deck's measures."""
    delays = np.array([_number(values, f"rise_c{code:02d}", "fine deck") for code in range(CODES)]) * 1e12
    vfine = np.array([_number(values, f"vfine_c{code:02d}", "fine deck") for code in range(CODES)])

    # A delay outside one cycle pairs MUXOUT with the wrong CLK360 edge
    outside = np.flatnonzero((delays <= 0) | (delays >= PERIOD_PS))
    if outside.size:
        code = int(outside[0])
        raise StepsError(f"fine deck: delay at code {code} is {delays[code]:.1f} ps, outside one cycle")
    return delays, vfine


def line_taps(values):
    """RX_CLK to every tap in ps, a row a band, from the dline deck's measures."""
    taps = np.array([[_number(values, f"b{band}_tap{k:02d}", "dline deck") for k in range(1, TAPS + 1)]
                     for band in range(BANDS)]) * 1e12
    for band in range(BANDS):
        if taps[band, 0] <= 0:
            raise StepsError(f"dline deck: band {band} reaches TAP1 before RX_CLK")
        try:
            measure.tap_spacings(taps[band])
        except measure.MeasureError as error:
            raise StepsError(f"dline deck: band {band}: {error}") from None
    return taps


def serving_bands(band_delays):
    """Bands whose line delay falls inside 1.05T to 1.3T somewhere from 480 to 600 MHz."""
    delays = np.asarray(band_delays, dtype=float)
    period_short, period_long = 1e6 / measure.F_HIGH_MHZ, 1e6 / measure.F_LOW_MHZ
    serving = (delays / measure.WINDOW_HIGH <= period_long) & (delays / measure.WINDOW_LOW >= period_short)
    found = tuple(int(band) for band in np.flatnonzero(serving))
    if not found:
        raise StepsError(f"no band serves {measure.F_LOW_MHZ:g} to {measure.F_HIGH_MHZ:g} MHz")
    return found


# Judging

def _array(name, values, shape):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise StepsError(f"{name} are not numbers: {error}") from None
    if array.shape != shape:
        raise StepsError(f"{name} must have shape {shape}, got {array.shape}")
    if not np.all(np.isfinite(array)):
        raise StepsError(f"{name} hold a NaN or infinite value")
    return array


def judge(corner, delays, vfine, taps):
    """Figures and misses of one corner from its fine delays (ps), VFINE (V) and tap times (ps)."""
    delays = _array("fine delays", delays, (CODES,))
    vfine = _array("VFINE", vfine, (CODES,))
    taps = _array("tap times", taps, (BANDS, TAPS))
    misses = []

    steps = np.diff(delays)
    step_max_code, step_min_code = int(np.argmax(steps)), int(np.argmin(steps))
    span = float(delays[-1] - delays[0])
    if steps[step_max_code] >= STEP_LIMIT_PS:
        misses.append(f"largest step {steps[step_max_code]:.1f} ps (code {step_max_code} to {step_max_code + 1}) "
                      f"is not under {STEP_LIMIT_PS:g} ps")
    falling = np.flatnonzero(steps <= 0)
    if falling.size:
        misses.append(f"delay does not rise from code {falling[0]} to {falling[0] + 1}")
    if span < RANGE_LIMIT_PS:
        misses.append(f"range {span:.1f} ps is under {RANGE_LIMIT_PS:g} ps")

    # coarse steps of the bands that serve 480 to 600 MHz
    bands = serving_bands(taps[:, -1])
    spacings = {band: measure.tap_spacings(taps[band]) for band in bands}
    coarse_band = max(bands, key=lambda band: spacings[band].max())
    coarse = float(spacings[coarse_band].max())
    range_over_coarse = span / coarse
    if range_over_coarse < COARSE_LIMIT:
        misses.append(f"range is {range_over_coarse:.2f} coarse steps, under {COARSE_LIMIT:g}")

    # swaps against every tap spacing of those bands
    swap, swap_coarse, ratio_low, ratio_high = math.nan, math.nan, 0, 0
    if falling.size:
        misses.append("no swap jump, since the delay does not rise at every code")
    elif span < coarse:
        misses.append(f"no swap jump, since the range is under the coarse step of {coarse:.1f} ps")
    else:
        found = [(measure.swap_error(delays, float(step)), float(step))
                 for band in bands for step in spacings[band]]
        worst, swap_coarse = max(found, key=lambda pair: pair[0].worst)
        swap = worst.worst
        ratio_low = min(result.ratio_low for result, _ in found)
        ratio_high = max(result.ratio_high for result, _ in found)
        if swap > SWAP_LIMIT_PS:
            misses.append(f"swap jump {swap:.1f} ps (ratios {ratio_low} to {ratio_high}) is over "
                          f"{SWAP_LIMIT_PS:g} ps")

    return Steps(corner, delays, vfine, steps, span, float(steps[step_max_code]), step_max_code,
                 float(steps[step_min_code]), step_min_code, bands, coarse, coarse_band, range_over_coarse,
                 float(swap), float(swap_coarse), ratio_low, ratio_high, tuple(misses))


# Tables

def describe(point):
    passives = "typical" if point.res == "typ" else point.res
    return f"{point.process}, {point.vdd:g} V, {point.temp:g} C, {passives} passives"


def table(result, point, rise_fall=None):
    """A corner's table as the script prints it, with the deck's rise less fall figures in ps if given."""
    lines = [f"== {result.corner} ({describe(point)}), schematic",
             "code  VFINE mV  delay ps  over code 0  step to next"]
    for code in range(CODES):
        step = f"{result.steps[code]:12.2f}" if code < CODES - 1 else ""
        lines.append(f"{code:4d}  {result.vfine[code] * 1e3:8.1f}  {result.delays[code]:8.1f}  "
                     f"{result.delays[code] - result.delays[0]:11.1f}{step}")
    lines.append(f"fine range {result.range:.1f} ps, {result.range_over_coarse:.2f} coarse steps")
    lines.append(f"largest step {result.step_max:.2f} ps (code {result.step_max_code} to "
                 f"{result.step_max_code + 1}), smallest {result.step_min:.2f} ps (code {result.step_min_code} "
                 f"to {result.step_min_code + 1})")
    lines.append(f"coarse step {result.coarse:.1f} ps, largest tap spacing of bands "
                 f"{', '.join(map(str, result.bands))} (band {result.coarse_band}, dline deck)")
    if math.isnan(result.swap):
        lines.append("swap jump not measured")
    else:
        lines.append(f"swap jump {result.swap:.1f} ps with ratios {result.ratio_low} to {result.ratio_high}, "
                     f"worst against a coarse step of {result.swap_coarse:.1f} ps")
    if rise_fall:
        lines.append(f"rise less fall delay {rise_fall[0]:.1f} ps at worst, spread {rise_fall[1]:.1f} ps "
                     f"over the codes")
    lines += [f"MISS {miss}" for miss in result.misses] or ["met"]
    return "\n".join(lines)


def markdown(results, points):
    """The summary and the step table in Markdown, a row a corner and a column a corner."""
    lines = ["| Corner | Process, supply, temperature, passives | VFINE code 0 to 31 (mV) | Fine range (ps) "
             "| Range over coarse step | Largest step (ps, code) | Smallest step (ps, code) | Coarse step (ps) "
             "| Swap jump (ps) | Ratios | Met |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for result in results:
        swap = "not measured" if math.isnan(result.swap) else f"{result.swap:.1f}"
        ratios = "" if math.isnan(result.swap) else f"{result.ratio_low} to {result.ratio_high}"
        lines.append(f"| {result.corner} | {describe(points[result.corner])} | {result.vfine[0] * 1e3:.0f} to "
                     f"{result.vfine[-1] * 1e3:.0f} | {result.range:.1f} | {result.range_over_coarse:.2f} "
                     f"| {result.step_max:.1f} ({result.step_max_code}) | {result.step_min:.1f} "
                     f"({result.step_min_code}) | {result.coarse:.1f} | {swap} | {ratios} "
                     f"| {'no' if result.misses else 'yes'} |")
    lines += ["", "| Code | " + " | ".join(result.corner for result in results) + " |",
              "| --- |" + " --- |" * len(results)]
    for code in range(CODES - 1):
        lines.append(f"| {code} to {code + 1} | " + " | ".join(f"{result.steps[code]:.1f}" for result in results)
                     + " |")
    return "\n".join(lines) + "\n"


def plot(path, results, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    styles = {"tt": "-", "ss": "--", "ff": ":", "sf": "-.", "fs": (0, (5, 1, 1, 1, 1, 1))}
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.8))
    colours = plt.get_cmap("tab20")(np.linspace(0, 1, max(len(results), 2)))
    for colour, result in zip(colours, results):
        style = styles.get(result.corner.split("_")[0], "-")
        left.plot(np.arange(CODES), result.delays - result.delays[0], linestyle=style, color=colour,
                  label=result.corner)
        right.plot(np.arange(CODES - 1) + 0.5, result.steps, linestyle=style, color=colour)
    right.axhline(STEP_LIMIT_PS, color="grey", linewidth=0.8)
    left.axhline(RANGE_LIMIT_PS, color="grey", linewidth=0.8)
    left.set_xlabel("fine code")
    left.set_ylabel("fine delay over code 0 (ps)")
    right.set_xlabel("fine code")
    right.set_ylabel("step to the next code (ps)")
    left.legend(fontsize=6, ncol=2)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


# Runs

def run_decks(points, jobs):
    """Measures of the fine and dline decks at every corner, by (deck, corner), and the failed runs."""
    values, failed = {}, []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [(deck, name, pool.submit(blocks.run_one, deck, point))
                   for name, point in points.items() for deck in (FINE_DECK, LINE_DECK)]
        for deck, name, future in futures:
            try:
                values[deck.stem, name] = future.result()[2]
            except (kit.SimulationError, OSError) as error:
                failed.append(f"{deck.stem} at {name}: {error}")
    return values, failed


def finish(points, values, failed, plots=(), tables=(), clock=""):
    """Print a table a corner, write the plots and tables, and return the exit status."""
    failed, results = list(failed), []
    for name, point in points.items():
        if ("fine", name) not in values or ("dline", name) not in values:
            continue
        try:
            delays, vfine = fine_table(values["fine", name])
            result = judge(name, delays, vfine, line_taps(values["dline", name]))
            rise_fall = [_number(values["fine", name], key, "fine deck")
                         for key in ("rise_fall_max", "rise_fall_spread")]
        except measure.MeasureError as error:
            failed.append(f"{name}: {error}")
            continue
        results.append(result)
        print(table(result, point, rise_fall) + "\n", flush=True)

    # every corner measured is kept, also when another failed
    commit = revision.commit()
    for path in tables:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(markdown(results, points) if results else "")
    if results:
        title = f"fine delay against code, block deck fine.sp, schematic, commit {commit}"
        for path in plots:
            plot(path, results, title)

    print(f"commit {commit}, {len(results)} of {len(points)} corners{clock}")
    for failure in failed:
        print(f"FAILED {failure}")
    if failed:
        return f"{len(failed)} runs or tables failed"
    missed = [result.corner for result in results if result.misses]
    if missed:
        print(f"MISSED at {', '.join(missed)}")
        return MISSED
    print("every corner met")
    return 0


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", help="a corner name; default the thirteen of the sweep")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--plot", help="a further copy of the plot")
    parser.add_argument("--markdown", help="a further copy of the Markdown tables")
    arguments = parser.parse_args(argv)

    known = blocks.all_corners()
    names = arguments.corner or CORNERS
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SystemExit(f"unknown corner {', '.join(unknown)}; known: {', '.join(known)}")
    points = {name: known[name] for name in names}

    start = time.monotonic()
    values, failed = run_decks(points, arguments.jobs)
    clock = f", {(time.monotonic() - start) / 60:.1f} minutes, {bench.cpu_minutes():.1f} CPU-minutes"
    plots = [PLOT] + ([arguments.plot] if arguments.plot else [])
    tables = [OUT / "tables.md"] + ([arguments.markdown] if arguments.markdown else [])
    sys.exit(finish(points, values, failed, plots, tables, clock))


if __name__ == "__main__":
    main(sys.argv[1:])
