"""Eight-step phase step on transistors, started in lock, against the model's recovery from the same tables.

    python3 -m benches.step [CORNER] [--frequency MHZ]
"""

import argparse
import math
import sys
import time

import numpy as np

from burtap import bench, measure
from benches import core, cosimulation, pathtables

STEP_CODES = 8
DIRECTION = "up"
# Logic cycles. The preset shows in the log at cycle 10 and tracking starts a cycle later, since the
# wrapper's register writes queue behind each other, and the step shows at 14 after three decisions at the
# preset code. Eight codes take 36 to 38 cycles to come back, and the recovery must then hold for eight
# reference cycles.
PRESET_CYCLE = 4
STEP_CYCLE = 9
LOGIC_CYCLES = 55
FINE_CODES = [0, 8, 16, 24, 31]


def choose_lock(tables):
    """Tap and fine code to preset: the code just below a lock, with room for the step above it.

    Of the taps that qualify we take the one whose lock lies nearest the middle of a fine step, so
    that the detector reads one side clearly at the preset code.
    """
    options = [(coarse, fine) for coarse, fine in tables.locks()
               if 0 <= math.floor(fine) and math.floor(fine) + STEP_CODES + 1 <= 31]
    if not options:
        raise measure.MeasureError(f"no lock leaves room for a step of {STEP_CODES}: {tables.locks()}")
    coarse, fine = min(options, key=lambda lock: abs(lock[1] % 1 - 0.5))
    return coarse, fine, math.floor(fine)


def model_recovery(setting, frequency_mhz, band, coarse, fine, ratio):
    """The model's recovery from the same preset, on tables it measures at this corner."""
    from model import characterize, loop

    # the band check's threshold is measured too, since the model's plant reads LINE_LONG in every run
    tables, _ = characterize.characterize(setting, frequency_mhz)
    return loop.recovery_cycles(tables, frequency_mhz, band, coarse, fine, ratio, step=STEP_CODES,
                                direction=DIRECTION)


def recovery_from(run, tables, coarse, preset, ratio):
    """Reference cycles of the recovery and the locked phase it is measured against."""
    # The step counts from the logic edge that loads it, since commands queue in the register block.
    # The phase at the preset codes is taken from the cycle after they show to that edge.
    log_times, codes = run.log.position(ratio)
    preset_code = coarse * ratio + preset
    after_preset = log_times > run.log.event_time("preset")
    landed = np.flatnonzero(after_preset & (codes == preset_code))
    stepped = np.flatnonzero(after_preset & (log_times >= run.log.event_time("step"))
                             & (codes == preset_code + STEP_CODES))
    if landed.size == 0 or stepped.size == 0 or stepped[0] - landed[0] < 3:
        raise measure.MeasureError(f"the preset ({coarse}, {preset}) and the step did not reach the codes "
                                   f"two logic cycles apart")
    first, last = landed[0] + 1, stepped[0] - 1
    step_time = log_times[last]
    delays = np.interp(np.arange(32), tables.fine_codes, tables.fine_delays)
    step_up = delays[preset + 1] - delays[preset]
    step_down = delays[preset] - delays[preset - 1] if preset > 0 else step_up
    locked = measure.locked_phase(run.out, run.errors, log_times[first], log_times[last],
                                  run.log.column("early")[first:last + 1], step_up, step_down)
    recovery = measure.recovery_cycles(run.out, run.errors, step_time, locked, tables.mean_fine_step())
    return recovery, locked


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?")
    parser.add_argument("--frequency", type=float, default=core.FREQUENCY_MHZ, help="reference, MHz")
    arguments = parser.parse_args(argv)
    folder = "step" if arguments.frequency == core.FREQUENCY_MHZ else f"step_{arguments.frequency:g}"
    setting = bench.Setting(folder, cosimulation.CELLS, [arguments.corner] if arguments.corner else [])
    started = time.monotonic()

    tables = pathtables.measure_tables(setting, arguments.frequency, FINE_CODES, cosimulation.MAX_STEP_PS,
                                       cosimulation.OPTIONS)
    coarse, lock_fine, preset = choose_lock(tables)
    ratio = tables.calibrated_ratio(coarse, lock_fine)
    schedule = (f"{PRESET_CYCLE} preset {tables.band} {coarse} {preset} {ratio}\n"
                f"{STEP_CYCLE} step {STEP_CODES} {DIRECTION}\n")
    run = cosimulation.run(setting, schedule, LOGIC_CYCLES * 4, name="step", frequency_mhz=arguments.frequency)

    recovery, locked = recovery_from(run, tables, coarse, preset, ratio)

    print(f"# band {tables.band} coarse {coarse} lock fine {lock_fine:.2f} preset {preset} ratio {ratio} "
          f"locked phase {locked:.1f} ps, fine step {tables.mean_fine_step():.2f} ps, {arguments.frequency:g} MHz")
    bench.report({"recovery_cycles": recovery, "deck_minutes": (time.monotonic() - started) / 60})

    # a missing model fails the bench here, after the transistor figures
    predicted = model_recovery(setting, arguments.frequency, tables.band, coarse, preset, ratio)
    bench.report({"model_recovery_cycles": predicted,
                  "recovery_error_pct": measure.agreement_pct(predicted, recovery),
                  "minutes": (time.monotonic() - started) / 60})


if __name__ == "__main__":
    main(sys.argv[1:])
