"""Eight-step phase step on transistors, started in lock, against the model's recovery from the same tables.

    python3 -m benches.step [CORNER] [--frequency MHZ]
"""

import argparse
import resource
import sys
import time

import numpy as np

from burtap import bench, measure
from benches import core, cosimulation
from model import characterize, loop
from model.tables import TAPS

STEP_CODES = 8
# Logic cycles. The preset shows in the log at cycle 10 and the step at 14, after three decisions at the
# preset code, since the wrapper's register writes queue behind each other. With the drawn blocks the
# first move waits ten cycles at every corner, so eight codes take about 42 cycles to come back (the
# eighth at cycle 56 at ff), and the recovery must then hold for eight reference cycles. A process
# without a row takes the longest.
PRESET_CYCLE = 4
STEP_CYCLE = 9
LOGIC_CYCLES = {"tt": 64, "ss": 60, "ff": 64}


def locks(tables, band):
    """(coarse, fine) of every tap of the band whose lock falls inside the fine range.

    The fine code, a real number, puts the phase error at the detector's offset, where the loop dithers.
    """
    period = 1e6 / tables.frequency_mhz
    fine = np.array(tables.fine_ps)
    found = []
    for coarse, tap in enumerate(tables.band_taps_ps[band]):
        wanted = period + tables.detector_offset_ps - tap - tables.fixed_ps
        if fine[0] <= wanted <= fine[-1]:
            found.append((coarse, float(np.interp(wanted, fine, np.arange(fine.size)))))
    return found


def central_codes(taps, fixed, fine, period, offset, previous=None):
    """Codes for the latency run: the tap of the band nearest 1.15T whose lock lies nearest the middle of
    the codes a step up can start from, and the code nearest that lock. The previous run's tap is kept
    while a step up from its lock still fits, which saves a second run."""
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
        if 1 <= round(locks[kept]) <= highest:
            best = kept
    code = int(np.clip(round(locks[best]), 0, len(fine) - 1 - STEP_CODES))
    return band, int(inside[best]), code


def choose_lock(tables, band, coarse):
    """Tap, fine code and direction of the step: the code nearest the lock, with room for the step.

    The loop dithers between the two codes either side of its lock, and the preset must be one of them for
    its decisions to give the locked phase. The tables' fixed path holds exactly only on the tap the
    latency run used, since each tap's route through the multiplexer differs by several fine steps, so we
    take that tap first and then its neighbours, nearest first. The step goes up where it fits.
    """
    found = dict(locks(tables, band))
    for tap in sorted(found, key=lambda tap: (abs(tap - coarse), tap)):
        fine = found[tap]
        preset = int(round(fine))
        if 1 <= preset and preset + STEP_CODES + 1 <= 31:
            return tap, fine, preset, "up"
        if STEP_CODES + 1 <= preset <= 30:
            return tap, fine, preset, "down"
    raise measure.MeasureError(f"no lock on band {band} leaves room for a step of {STEP_CODES}: {found}")


def calibrated_ratio(tables, band, coarse, fine):
    """R as calibration finds it in lock at (coarse, fine): the window of fine codes that matches the
    neighbouring tap, upward where the range reaches and downward otherwise."""
    step = tables.coarse_step_ps(band, coarse)
    delays = np.array(tables.fine_ps)
    if delays[-1] - delays[fine] >= step:
        return int(np.argmin(np.abs(delays - delays[fine] - step))) - fine
    return fine - int(np.argmin(np.abs(delays[fine] - delays - step)))


def recovery_from(run, tables, coarse, preset, ratio, direction):
    """Reference cycles of the recovery and the locked phase it is measured against."""
    # The step counts from the logic edge that loads it, since commands queue in the register block.
    # The phase at the preset codes is taken from the cycle after they show to that edge.
    log_times, codes = run.log.position(ratio)
    preset_code = coarse * ratio + preset
    after_preset = log_times > run.log.event_time("preset")
    landed = np.flatnonzero(after_preset & (codes == preset_code))
    stepped = np.flatnonzero(after_preset & (log_times >= run.log.event_time("step"))
                             & (codes == preset_code + (STEP_CODES if direction == "up" else -STEP_CODES)))
    if landed.size == 0 or stepped.size == 0 or stepped[0] - landed[0] < 3:
        raise measure.MeasureError(f"the preset ({coarse}, {preset}) and the step did not reach the codes "
                                   f"two logic cycles apart")
    first, last = landed[0] + 1, stepped[0] - 1
    step_time = log_times[last]
    delays = tables.fine_ps
    step_up = delays[preset + 1] - delays[preset]
    step_down = delays[preset] - delays[preset - 1] if preset > 0 else step_up
    locked = measure.locked_phase(run.out, run.errors, log_times[first], log_times[last],
                                  run.log.column("early")[first:last + 1], step_up, step_down)
    recovery = measure.recovery_cycles(run.out, run.errors, step_time, locked, tables.mean_fine_step_ps())
    return recovery, locked


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(usage.ru_utime + usage.ru_stime for usage in used) / 60


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?")
    parser.add_argument("--frequency", type=float, default=core.FREQUENCY_MHZ, help="reference, MHz")
    arguments = parser.parse_args(argv)
    folder = "step" if arguments.frequency == core.FREQUENCY_MHZ else f"step_{arguments.frequency:g}"
    setting = bench.Setting(folder, cosimulation.CELLS, [arguments.corner] if arguments.corner else [])
    started = time.monotonic()
    clock = characterize.PartClock()

    # model tables, which also place the preset; recovery never reads LINE_LONG
    tables, notes = characterize.characterize(setting, arguments.frequency, threshold=False, clock=clock,
                                              latency_codes=central_codes)
    band, latency_coarse = notes["latency_codes"][:2]
    coarse, lock_fine, preset, direction = choose_lock(tables, band, latency_coarse)
    ratio = calibrated_ratio(tables, band, coarse, preset)
    tables_done = time.monotonic()

    # transistors
    schedule = (f"{PRESET_CYCLE} preset {band} {coarse} {preset} {ratio}\n"
                f"{STEP_CYCLE} step {STEP_CODES} {direction}\n")
    with clock("deck"):
        cycles = 4 * LOGIC_CYCLES.get(setting.corner.process, max(LOGIC_CYCLES.values()))
        run = cosimulation.run(setting, schedule, cycles, name="step", frequency_mhz=arguments.frequency)
    deck_done = time.monotonic()
    recovery, locked = recovery_from(run, tables, coarse, preset, ratio, direction)

    print(f"# band {band} coarse {coarse} lock fine {lock_fine:.2f} preset {preset} ratio {ratio} step {direction}, "
          f"locked phase {locked:.1f} ps, fine step {tables.mean_fine_step_ps():.2f} ps, {arguments.frequency:g} MHz")
    print(f"# tables: fixed {tables.fixed_ps:.1f} ps, offset {tables.detector_offset_ps:.2f} ps, "
          f"latency {tables.latency_cycles} cycles, measured on band {band} coarse {latency_coarse} at "
          f"{notes['latency_error_ps']:.1f} ps from lock")
    print("# simulator CPU minutes: " + ", ".join(f"{part} {minutes:.2f}" for part, minutes in clock.minutes().items()))
    bench.report({"recovery_cycles": recovery, "tables_minutes": (tables_done - started) / 60,
                  "deck_minutes": (deck_done - tables_done) / 60})

    # model on the same tables
    predicted = loop.recovery_cycles(tables, arguments.frequency, band, coarse, preset, ratio, step=STEP_CODES,
                                     direction=direction)
    bench.report({"model_recovery_cycles": predicted,
                  "recovery_error_pct": measure.agreement_pct(predicted, recovery),
                  "minutes": (time.monotonic() - started) / 60, "cpu_minutes": cpu_minutes()})


if __name__ == "__main__":
    main(sys.argv[1:])
