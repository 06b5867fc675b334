"""Model bench: the model's tables measured at this corner, then the sampled loop from reset and in tracking.

    python3 -m benches.model [CORNER] [--seed N [--all-codes]] [--tables FILE]
"""

import argparse
import os
import sys
import time

import numpy as np

from burtap import bench, measure
from model import characterize, loop
from model.controller import Config
from model.plant import Plant
from model.tables import Tables

CELLS = characterize.CELLS
FREQUENCIES_MHZ = (480.0, 533.0, 600.0)
SWEEP_MHZ = np.arange(480.0, 600.1, 1.0)
ERRORS_T = (0.4, -0.4)
# the search window must keep every reading this far inside T/2 and 3T/2
READING_MARGIN_T = 0.05
THRESHOLD_TOLERANCE_T = 0.01


def chosen_bands(plant):
    """Bands the search can stop at, with the band check's threshold anywhere within its tolerance."""
    threshold = plant.tables.bandchk_threshold_t
    found = set()
    for shift in (-THRESHOLD_TOLERANCE_T, 0.0, THRESHOLD_TOLERANCE_T):
        for band in range(8):
            ratio = plant.tables.line_delay_ps(band) / plant.period_ps
            if threshold + shift <= ratio <= 1.6:
                found.add(band)
                break
    return sorted(found)


def search_margin(tables, frequencies, config):
    """Worst margin of a searched tap's code-0 path inside T/2 + 0.05T to 3T/2 - 0.05T, in periods."""
    worst = None
    for frequency in frequencies:
        plant = Plant(tables, frequency)
        period = plant.period_ps
        bands = chosen_bands(plant)
        if not bands:
            raise measure.MeasureError(f"no band reads long at {frequency:g} MHz")
        for band in bands:
            for coarse in range(config.search_low, config.search_high + 1):
                path = plant.path_ps(band, coarse, 0)
                margin = min(path / period - 0.5 - READING_MARGIN_T, 1.5 - READING_MARGIN_T - path / period)
                if worst is None or margin < worst[0]:
                    worst = (margin, frequency, band, coarse)
    return worst


def code_margins(tables, frequencies):
    """Worst reading margin of each coarse code over the frequencies and the bands the search can stop at."""
    worst = np.full(16, np.inf)
    for frequency in frequencies:
        plant = Plant(tables, frequency)
        for band in chosen_bands(plant):
            path = np.array([plant.path_ps(band, coarse, 0) for coarse in range(16)]) / plant.period_ps
            worst = np.minimum(worst, np.minimum(path - 0.5 - READING_MARGIN_T, 1.5 - READING_MARGIN_T - path))
    return worst


def lock_point(plant, band, config):
    """Codes that the coarse search, fine acquisition and calibration find on a noiseless plant."""
    offset = plant.tables.detector_offset_ps
    early = [plant.error_ps(band, coarse, 0) < offset for coarse in range(config.search_low, config.search_high + 1)]
    coarse = config.search_low + max([index for index, value in enumerate(early) if value], default=0)

    def acquire(tap):
        codes = [fine for fine in range(32) if plant.error_ps(band, tap, fine) < offset]
        return max(codes, default=0)

    fine = acquire(coarse)
    relock = acquire(coarse - 1)
    if relock == 31 or relock <= fine:
        return coarse, fine, config.ratio_default, "cal_fail"
    return coarse, fine, relock - fine, "relock"


def startups(tables, frequencies, config):
    """lock_from_reset at each frequency and initial error; returns the runs."""
    return [loop.lock_from_reset(tables, frequency, error, config)
            for frequency in frequencies for error in ERRORS_T]


def summary(runs):
    """Calibration paths over the sweep as ranges of frequency."""
    lines, start = [], None
    for index, run in enumerate(runs):
        key = run.calibration
        if start is None or key != runs[start].calibration:
            if start is not None:
                lines.append((runs[start].frequency_mhz, runs[index - 1].frequency_mhz, runs[start].calibration))
            start = index
    lines.append((runs[start].frequency_mhz, runs[-1].frequency_mhz, runs[start].calibration))
    return "; ".join(f"{low:g} to {high:g} MHz {path}" for low, high, path in lines)


def report_tables(tables, notes):
    print(f"# tables: fixed {tables.fixed_ps:.1f} ps, fine range {tables.fine_ps[-1]:.1f} ps, "
          f"offset {tables.detector_offset_ps:.2f} ps, metastable {tables.metastable_ps:.2f} ps, "
          f"latency {tables.latency_cycles} cycles, threshold {tables.bandchk_threshold_t:.4f}T")
    if notes:
        band, coarse, first, second = notes["latency_codes"]
        print(f"# latency run on band {band}, coarse {coarse}, fine {first} to {second}, "
              f"{notes['latency_error_ps']:.1f} ps from lock at fine {first}")


def report_parts(clock):
    parts = ", ".join(f"{part} {minutes:.2f}" for part, minutes in clock.minutes().items())
    print(f"# simulator CPU minutes: {parts}")


def placed_error(fine, offset, metastable, frequency_mhz, config):
    error, code, place, latency = loop.placed_static_error(fine, offset, metastable, frequency_mhz, config=config)
    print(f"# static phase error over the lock's place at {frequency_mhz:g} MHz: worst {error:.2f} ps with the "
          f"lock {place:.1f} ps above code {code}, latency {latency}")
    return error


def nominal_errors(tables, config, figures):
    """Placed static phase error at each frequency on the corner's own tables, and the fine range."""
    if tables.frequency_mhz not in FREQUENCIES_MHZ:
        raise measure.MeasureError(f"tables measured at {tables.frequency_mhz:g} MHz, not at one of "
                                   f"{', '.join(f'{frequency:g}' for frequency in FREQUENCIES_MHZ)} MHz")
    errors = {frequency: placed_error(tables.fine_ps, tables.detector_offset_ps, tables.metastable_ps, frequency,
                                      config) for frequency in FREQUENCIES_MHZ}
    figures["spe_signed_ps"] = errors[tables.frequency_mhz]
    figures["spe_worst_ps"] = measure.worst_magnitude(list(errors.values()))
    figures["fine_range_ps"] = measure.fine_range(tables.fine_ps)


def sample_error(fine, offset, metastable, config, fill):
    """Placed error of a mismatch sample, measuring the codes it left out where its offset moves the lock
    off those it swept. fill(fine) returns the table with those codes measured."""
    try:
        return placed_error(fine, offset, metastable, characterize.FREQUENCY_MHZ, config)
    except loop.UnmeasuredCode as missing:
        print(f"# {missing}, since the offset of {offset:.1f} ps moves the lock, so the sample measures the codes "
              f"it left out")
    return placed_error(fill(fine), offset, metastable, characterize.FREQUENCY_MHZ, config)


def full_run(tables, notes, config, figures):
    """Start-ups, the search window and the calibration's path over the range, and tracking at each lock."""
    report_tables(tables, notes)

    # tracking at the first band the band check reads long at the tables' frequency
    plant = Plant(tables, tables.frequency_mhz)
    long = [band for band in range(8) if plant.line_long(band)]
    band = long[0] if long else chosen_bands(plant)[0]
    coarse, fine, ratio, path = lock_point(plant, band, config)
    spe = loop.track(tables, tables.frequency_mhz, band, coarse, fine, ratio, config=config)
    print(f"# tracking at {tables.frequency_mhz:g} MHz from band {band}, coarse {coarse}, fine {fine}, "
          f"ratio {ratio} ({path}): {spe.mean:.2f} ps, dither {spe.dither_pp:.1f} ps pp over {spe.cycles} cycles")
    figures["spe_lock_ps"] = spe.mean

    # lock from reset, worst of the three frequencies and both signs of the initial error
    runs = startups(tables, FREQUENCIES_MHZ, config)
    for run in runs:
        print(f"# {run.frequency_mhz:g} MHz: lock in {run.lock_cycles} cycles (LOCKTIME {run.locktime_register}), "
              f"band {run.band}, coarse {run.coarse}, fine {run.fine}, ratio {run.ratio}, {run.calibration}, "
              f"{run.reselections} re-selection")
    figures["lock_cycles"] = max(run.lock_cycles for run in runs)
    figures["reselections_min"] = min(run.reselections for run in runs)

    # the same over the whole range, for the calibration's path
    sweep = [loop.lock_from_reset(tables, frequency, ERRORS_T[0], config) for frequency in SWEEP_MHZ]
    print(f"# calibration from 480 to 600 MHz in 1 MHz steps: {summary(sweep)}; ratios "
          f"{min(run.ratio for run in sweep)} to {max(run.ratio for run in sweep)}")
    figures["lock_cycles_sweep"] = max(run.lock_cycles for run in sweep)
    figures["cal_fail_count"] = sum(run.cal_fail for run in sweep)

    margin, frequency, band, coarse = search_margin(tables, SWEEP_MHZ, config)
    print(f"# search window {config.search_low} to {config.search_high}: worst reading margin "
          f"{margin:.3f}T at {frequency:g} MHz, band {band}, coarse {coarse}")
    figures["search_margin_pct"] = 100 * margin
    margins = code_margins(tables, SWEEP_MHZ)
    print(f"# coarse codes whose reading margin holds at this corner: "
          f"{' '.join(str(code) for code in np.flatnonzero(margins >= 0))} (worst margins "
          f"{' '.join(f'{value:.3f}' for value in margins)} T)")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?")
    parser.add_argument("--seed", type=int, help="a mismatch sample by hand, with the kit's mismatch models")
    parser.add_argument("--tables", help="run the model on saved tables and simulate nothing")
    parser.add_argument("--all-codes", action="store_true",
                        help="a mismatch sample sweeps all 32 fine codes with the settling check, as the corners do")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    config = Config()
    figures = {}

    if arguments.tables:
        tables = Tables.load(arguments.tables)
        nominal_errors(tables, config, figures)
        full_run(tables, None, config, figures)
        bench.report(figures)
        return

    setting = bench.Setting("model", CELLS, [arguments.corner] if arguments.corner else [])
    seed = int(os.environ.get("SIGNOFF_SEED") or 0) if setting.signoff else (arguments.seed or 0)
    if arguments.seed and not setting.signoff:
        setting.use_seed(arguments.seed)

    clock = characterize.PartClock()
    if seed:
        # a mismatch sample measures only what moves the static phase error
        codes = tuple(range(32)) if arguments.all_codes else characterize.SAMPLE_CODES
        fine, _, offset, metastable = characterize.characterize_detector(setting, codes=codes,
                                                                         check_settling=arguments.all_codes, clock=clock)
        steps = np.diff(fine[list(codes[1:])])
        print(f"# sample {seed}: offset {offset:.2f} ps, metastable {metastable:.2f} ps, fine codes {codes[1]} to "
              f"{codes[-1]} span {fine[codes[-1]] - fine[codes[1]]:.1f} ps in steps of {np.min(steps):.1f} to "
              f"{np.max(steps):.1f} ps")

        def fill(table):
            with clock("fine"):
                return characterize.fill_fine(setting, table)

        figures["spe_signed_ps"] = sample_error(fine, offset, metastable, config, fill)
        report_parts(clock)
        figures["offset_ps"] = offset
    else:
        tables, notes = characterize.characterize(setting, clock=clock)
        report_parts(clock)
        tables.save(setting.folder / "model_tables.json")
        nominal_errors(tables, config, figures)
        figures["offset_ps"] = tables.detector_offset_ps
        full_run(tables, notes, config, figures)
    figures["minutes"] = (time.monotonic() - started) / 60
    figures["cpu_minutes"] = bench.cpu_minutes()
    bench.report(figures)


if __name__ == "__main__":
    main(sys.argv[1:])
