"""Closed loop on transistors with the logic in d_cosim: recovery from a preset eight fine steps off the lock,
the dither and lock that follow, and the model's recovery on tables measured in the same run.

    python3 -m benches.loop [CORNER] [--frequency MHZ] [--plot FILE]
"""

import argparse
import resource
import sys
import time

import numpy as np

from burtap import bench, measure, revision
from benches import core, cosimulation
from model import characterize, loop
from model.tables import TAPS

STEP_CODES = 8
# Logic cycles of the deck. The preset is taken at cycle 5. By hand at tt (python -m benches.loop tt,
# schematic) the eight codes came back in 155 reference cycles and the lock flag showed at cycle 66, the
# last line of a deck of 68 cycles. With mux16 and fine extracted (signoff sim signoff/burtap.toml loop)
# the recovery took 139 cycles and the flag showed at 62 at tt, ss and ff. A process without a row takes
# the longest.
LOGIC_CYCLES = {"tt": 70, "ss": 70, "ff": 70}
LIMIT_PS = 20.0


# Codes

def lock_code(tables, band, coarse):
    """The fine code, a real number, that puts the phase error of (band, coarse) at the detector's offset,
    where the loop dithers."""
    period = 1e6 / tables.frequency_mhz
    fine = np.array(tables.fine_ps)
    wanted = period + tables.detector_offset_ps - tables.band_taps_ps[band][coarse] - tables.fixed_ps
    if not fine[0] <= wanted <= fine[-1]:
        raise measure.MeasureError(f"band {band} tap {coarse} locks outside the fine range, {wanted:.1f} ps "
                                   f"against 0 to {fine[-1]:.1f} ps")
    return float(np.interp(wanted, fine, np.arange(fine.size)))


def step_codes(lock):
    """(code nearest the lock, preset, direction): the preset is the code a forced step of STEP_CODES makes
    from the lock's code, up where it fits and down otherwise, with a code to dither with beside the lock."""
    code = int(round(lock))
    if 1 <= code and code + STEP_CODES + 1 <= 31:
        return code, code + STEP_CODES, "up"
    if STEP_CODES + 1 <= code <= 30:
        return code, code - STEP_CODES, "down"
    raise measure.MeasureError(f"the lock at code {lock:.2f} leaves no room for a step of {STEP_CODES}")


def central_codes(taps, fixed, fine, period, offset, previous=None):
    """Codes for the latency run: the tap of the band nearest 1.15T whose lock lies nearest the middle of
    the codes a step up can start from, and the code nearest that lock.

    The previous run's tap is kept while its lock leaves room for a step either way, so the latency deck
    runs again only when the measured fixed path puts that lock outside the fine range.
    """
    delays = TAPS / (TAPS - 1) * (taps[:, -1] - taps[:, 0])
    band = int(np.argmin(np.abs(delays / period - 1.15)))
    codes = np.arange(len(fine))
    wanted = period + offset - taps[band] - fixed
    inside = np.flatnonzero((wanted >= fine[0]) & (wanted <= fine[-1]))
    if inside.size == 0:
        raise measure.MeasureError(f"no tap of band {band} locks inside the fine range")
    locks = np.interp(wanted[inside], fine, codes)
    highest = len(fine) - 2 - STEP_CODES
    middle = (1 + highest) / 2
    best = int(np.argmin(np.abs(locks - middle)))
    if previous is not None and previous[0] == band and previous[1] in inside:
        kept = int(np.flatnonzero(inside == previous[1])[0])
        try:
            step_codes(locks[kept])
            best = kept
        except measure.MeasureError:
            pass
    code = int(np.clip(round(locks[best]), 0, len(fine) - 1 - STEP_CODES))
    return band, int(inside[best]), code


def calibrated_ratio(tables, band, coarse, fine):
    """R as calibration finds it in lock at (coarse, fine): the window of fine codes that matches the
    neighbouring tap, upward where the range reaches and downward otherwise."""
    step = tables.coarse_step_ps(band, coarse)
    delays = np.array(tables.fine_ps)
    if delays[-1] - delays[fine] >= step:
        return int(np.argmin(np.abs(delays - delays[fine] - step))) - fine
    return fine - int(np.argmin(np.abs(delays[fine] - delays - step)))


# Figures

def held_lock(log, recovered_ps):
    """1 when the lock flag rose after recovered_ps and stayed asserted to the end of the log."""
    times, lock = log.column("time_ps"), log.column("lock")
    asserted = np.flatnonzero(lock)
    if asserted.size == 0 or times[asserted[0]] <= recovered_ps:
        return 0
    return int(np.all(lock[asserted[0]:] == 1))


def first_lock(log):
    """Logic cycle at which the log first shows the lock flag, or None."""
    asserted = np.flatnonzero(log.column("lock"))
    return int(log.column("cycle")[asserted[0]]) if asserted.size else None


def recovered_at(paired, taken_ps, cycles):
    """Time of the RX_CLK edge from which the phase holds, cycle 1 being the first after taken_ps."""
    after = paired[paired > taken_ps]
    return float(after[cycles - 1])


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(usage.ru_utime + usage.ru_stime for usage in used) / 60


# Plot

def plot(path, run, trace, model_taken_ps, title):
    """Phase error of every CLK360 edge and the model's over it, against reference cycles from the take of
    the preset, with the lock flag below."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                         gridspec_kw={"height_ratios": [3, 1]})
    cycles = (run.out - run.errors - run.taken_ps) / run.period
    model_cycles = (trace.rx_times()[1:-1] - model_taken_ps) / trace.period_ps
    shown = (model_cycles >= cycles[0]) & (model_cycles <= cycles[-1])
    top.plot(model_cycles[shown], trace.errors[shown], color="tab:orange", linewidth=1, label="model")
    top.plot(cycles, run.errors, ".", markersize=2, color="tab:blue", label="transistors")
    for level, label in ((LIMIT_PS, f"static phase error limit, +-{LIMIT_PS:g} ps"), (-LIMIT_PS, None)):
        top.axhline(level, color="tab:red", linestyle="--", linewidth=0.8, label=label)
    top.set_ylabel("CLK360 - RX_CLK - T (ps)")
    top.legend(loc="upper right", fontsize=8)
    top.set_title(title, fontsize=9)

    log_cycles = (run.log.column("time_ps") - run.taken_ps) / run.period
    after = log_cycles >= cycles[0]
    bottom.step(log_cycles[after], run.log.column("lock")[after], where="post", color="tab:green")
    bottom.set_ylim(-0.2, 1.2)
    bottom.set_yticks([0, 1])
    bottom.set_ylabel("lock")
    bottom.set_xlabel("reference cycle from the take of the preset")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?")
    parser.add_argument("--frequency", type=float, default=core.FREQUENCY_MHZ, help="reference, MHz")
    parser.add_argument("--plot")
    arguments = parser.parse_args(argv)
    frequency = arguments.frequency
    folder = "loop" if frequency == core.FREQUENCY_MHZ else f"loop_{frequency:g}"
    setting = bench.Setting(folder, cosimulation.CELLS, [arguments.corner] if arguments.corner else [])
    started = time.monotonic()
    clock = characterize.PartClock()

    # model tables, which also place the preset; recovery never reads LINE_LONG
    tables, notes = characterize.characterize(setting, frequency, threshold=False, clock=clock,
                                              latency_codes=central_codes)
    band, coarse = notes["latency_codes"][:2]
    lock = lock_code(tables, band, coarse)
    code, preset, direction = step_codes(lock)
    ratio = calibrated_ratio(tables, band, coarse, code)
    tables.save(setting.folder / "tables.json", note=f"{setting.corner.name}, measured by the loop bench")
    tables_done = time.monotonic()

    # model on the same tables
    predicted, model_phase, trace, model_taken_ps = loop.recovery_cycles(tables, frequency, band, coarse,
                                                                         preset, ratio)

    # transistors
    # The wrapper puts the preset in place at reset and the code controller takes it through its own preset
    # path. The register block still acts on the run: its stored fields and synchronisers are released after
    # reset, and any later command in the schedule (force_step, reselect, another preset) goes over APB.
    schedule = f"0 preset {band} {coarse} {preset} {ratio}\n"
    logic_cycles = LOGIC_CYCLES.get(setting.corner.process, max(LOGIC_CYCLES.values()))
    deck_started = time.monotonic()
    with clock("deck"):
        run = cosimulation.run(setting, schedule, 4 * logic_cycles, frequency_mhz=frequency)
    deck_minutes = (time.monotonic() - deck_started) / 60

    times, position = run.log.position(ratio)
    fine_step = tables.mean_fine_step_ps()
    recovery, phase = loop.recovery(run.out, run.rx, times, position, run.period, run.taken_ps, fine_step)
    recovered_ps = recovered_at(run.out - run.errors, run.taken_ps, recovery)
    locked = held_lock(run.log, recovered_ps)

    title = (f"loop at {setting.corner.name}, {frequency:g} MHz, commit {revision.commit()}, "
             f"{revision.source(setting)}")
    plot(setting.folder / "loop.png", run, trace, model_taken_ps, title)
    if arguments.plot:
        plot(arguments.plot, run, trace, model_taken_ps, title)

    print(f"# band {band} coarse {coarse} lock fine {lock:.2f} preset {preset} ({STEP_CODES} {direction} from "
          f"{code}) ratio {ratio}, {frequency:g} MHz, taken at logic cycle {run.taken}")
    print(f"# tables: fixed {tables.fixed_ps:.1f} ps, offset {tables.detector_offset_ps:.2f} ps, "
          f"latency {tables.latency_cycles} cycles, fine step {fine_step:.2f} ps, latency run on band {band} "
          f"coarse {coarse} at {notes['latency_error_ps']:.1f} ps from lock, {notes['latency_runs']} latency "
          f"run(s)")
    print(f"# spe window {phase.cycles} cycles over codes {' '.join(str(code - coarse * ratio) for code in phase.codes)}; "
          f"model {model_phase.mean:.2f} ps over {model_phase.cycles} cycles")
    lock_line, model_lock = first_lock(run.log), np.flatnonzero(trace.lock)
    model_taken = int(np.searchsorted(trace.logic_times(), model_taken_ps)) - 1
    print(f"# lock flag {'never shown' if lock_line is None else f'{lock_line - run.taken} logic cycles after the take'} "
          f"in {run.log.column('cycle').size - run.taken} logged after it; model "
          f"{'never' if model_lock.size == 0 else f'{model_lock[0] - model_taken} cycles after its take'}")
    print("# simulator CPU minutes: " + ", ".join(f"{part} {minutes:.2f}" for part, minutes in clock.minutes().items()))
    bench.report({"locked": locked, "spe_ps": abs(phase.mean), "spe_signed_ps": phase.mean,
                  "dither_pp_ps": phase.dither_pp, "dither_codes": len(phase.codes),
                  "recovery_cycles": recovery, "model_recovery_cycles": predicted,
                  "recovery_error_pct": measure.agreement_pct(predicted, recovery),
                  "tables_minutes": (tables_done - started) / 60, "deck_minutes": deck_minutes,
                  "minutes": (time.monotonic() - started) / 60, "cpu_minutes": cpu_minutes()})


if __name__ == "__main__":
    main(sys.argv[1:])
