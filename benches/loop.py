"""Closed loop on transistors with the logic in d_cosim: lock from a preset below the lock and the dither that follows.

    python3 -m benches.loop [CORNER] [--frequency MHZ] [--plot FILE]
"""

import argparse
import math
import sys
import time

import numpy as np

from burtap import bench, logiclog, measure
from benches import core, cosimulation, pathtables

# The preset sits this many codes below the code under the lock, so the loop walks up into its dither and
# the first whole dither period starts where the approach ends.
PRESET_BELOW = 1
PRESET_CYCLE = 4             # logic cycles
# The preset shows in the log at cycle 10 and tracking starts a cycle later. A dither period takes sixteen
# logic cycles (64 reference cycles, just what the window needs). An approach of two steps ends near
# cycle 24, its whole period near 40, and lock shows a cycle later.
LOGIC_CYCLES = 43
MIDDLE = 16
FINE_CODES = [0, 8, 16, 24, 31]


def choose_lock(tables):
    """The tap whose lock code lies nearest the middle, so the preset and the dither stay in range."""
    locks = [(coarse, fine) for coarse, fine in tables.locks() if math.floor(fine) >= PRESET_BELOW]
    if not locks:
        raise measure.MeasureError(f"no tap locks inside the fine range above code {PRESET_BELOW}")
    return min(locks, key=lambda lock: abs(lock[1] - MIDDLE))


def preset_landed(times, position, ratio, coarse, fine, scheduled):
    """Just after the log first shows the preset codes, so that the preset's own jump is no step of the approach."""
    landed = np.flatnonzero((times >= scheduled) & (position == coarse * ratio + fine))
    if landed.size == 0:
        raise measure.MeasureError(f"the preset ({coarse}, {fine}) never reached the logic's codes")
    return float(times[landed[0]]) + 1.0


def held_lock(log, start):
    """1 when the lock flag rose after start and stayed asserted to the end of the log."""
    times, lock = log.column("time_ps"), log.column("lock")
    after = lock[times >= start]
    asserted = np.flatnonzero(after)
    if asserted.size == 0:
        return 0
    return int(np.all(after[asserted[0]:] == 1))


def plot(path, run, ratio, landed, settled, title):
    """Phase error and code from the preset's landing on, the code in fine steps from the dither's lower code."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = run.out > landed
    cycles = np.arange(run.out.size)[shown]
    times, position = run.log.position(ratio)
    after = times > landed
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.plot(cycles, run.errors[shown], ".", markersize=2)
    top.set_ylabel("CLK360 - RX_CLK - T (ps)")
    bottom.step(np.searchsorted(run.out, times[after]), position[after] - settled, where="post")
    bottom.set_ylabel("code - lock (fine steps)")
    bottom.set_xlabel("reference cycle")
    top.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?")
    parser.add_argument("--frequency", type=float, default=core.FREQUENCY_MHZ, help="reference, MHz")
    parser.add_argument("--plot")
    arguments = parser.parse_args(argv)
    folder = "loop" if arguments.frequency == core.FREQUENCY_MHZ else f"loop_{arguments.frequency:g}"
    setting = bench.Setting(folder, cosimulation.CELLS, [arguments.corner] if arguments.corner else [])
    started = time.monotonic()

    tables = pathtables.measure_tables(setting, arguments.frequency, FINE_CODES, cosimulation.MAX_STEP_PS,
                                       cosimulation.OPTIONS)
    coarse, lock_fine = choose_lock(tables)
    ratio = tables.calibrated_ratio(coarse, lock_fine)
    preset = math.floor(lock_fine) - PRESET_BELOW
    schedule = f"{PRESET_CYCLE} preset {tables.band} {coarse} {preset} {ratio}\n"
    run = cosimulation.run(setting, schedule, LOGIC_CYCLES * 4, frequency_mhz=arguments.frequency)
    minutes = (time.monotonic() - started) / 60

    times, position = run.log.position(ratio)
    landed = preset_landed(times, position, ratio, coarse, preset, run.log.event_time("preset"))
    start = logiclog.dither_start(times, position, landed)
    spe = measure.static_phase_error(run.out, run.rx, times, position, run.period, start)
    locked = held_lock(run.log, start)

    # phase error at the preset codes, from a logic cycle after they show to the first step of the approach
    logic_period = 4 * run.period
    moved = times[(times > landed) & (np.concatenate([[0], np.diff(position)]) != 0)]
    held = (run.out >= landed + logic_period) & (run.out < moved[0])
    if not np.any(held):
        raise measure.MeasureError("no edge at the preset codes before the approach")
    preset_error = float(np.mean(run.errors[held])) - spe.mean
    if arguments.plot:
        title = f"closed loop on transistors, {setting.corner.name}, {arguments.frequency:g} MHz (schematic)"
        plot(arguments.plot, run, ratio, landed, min(spe.codes), title)

    print(f"# band {tables.band} coarse {coarse} lock fine {lock_fine:.2f} preset {preset} ratio {ratio}, "
          f"{arguments.frequency:g} MHz, spe window {spe.cycles} cycles over codes "
          f"{' '.join(str(code - coarse * ratio) for code in spe.codes)}")
    bench.report({"locked": locked, "spe_ps": abs(spe.mean), "spe_signed_ps": spe.mean,
                  "dither_pp_ps": spe.dither_pp, "dither_codes": len(spe.codes), "preset_error_ps": preset_error,
                  "minutes": minutes})


if __name__ == "__main__":
    main(sys.argv[1:])
