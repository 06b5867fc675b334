"""Closed loop on transistors with the logic in d_cosim: lock from a preset, tracking and an eight-step phase step.

    python3 -m benches.loop [CORNER] [--plot FILE]
"""

import argparse
import sys
import time

import numpy as np

from burtap import bench, logiclog, measure
from benches import characterize, cosimulation

PRESET_OFFSET = 2            # fine steps from the lock point, toward the middle of the range
STEP_CODES = 8
PRESET_CYCLE = 4             # logic cycles
STEP_CYCLE = 62
LOGIC_CYCLES = 110
MIDDLE = 16
FINE_CODES = [0, 4, 8, 12, 16, 20, 24, 28, 31]


def choose_lock(tables):
    """The tap whose lock code lies nearest the middle, so the preset and the step stay in range."""
    locks = tables.locks()
    if not locks:
        raise measure.MeasureError("no tap locks inside the fine range")
    return min(locks, key=lambda lock: abs(lock[1] - MIDDLE))


def preset_landed(times, position, ratio, coarse, fine, scheduled):
    """Just after the log first shows the preset codes, so that the preset's own jump is no step of the approach."""
    landed = np.flatnonzero((times >= scheduled) & (position == coarse * ratio + fine))
    if landed.size == 0:
        raise measure.MeasureError(f"the preset ({coarse}, {fine}) never reached the logic's codes")
    return float(times[landed[0]]) + 1.0


def held_lock(log, start, stop):
    """1 when the lock flag rose after start and stayed asserted up to stop."""
    times, lock = log.column("time_ps"), log.column("lock")
    inside = (times >= start) & (times < stop)
    asserted = np.flatnonzero(lock[inside])
    if asserted.size == 0:
        return 0
    return int(np.all(lock[inside][asserted[0]:] == 1))


def plot(path, run, ratio, landed, step_time, title):
    """Phase error and code from the preset's landing on, the code in fine steps from where it settled."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = run.out > landed
    cycles = np.arange(run.out.size)[shown]
    times, position = run.log.position(ratio)
    settled = position[np.searchsorted(times, step_time) - 1]
    after = times > landed
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.plot(cycles, run.errors[shown], ".", markersize=2)
    top.set_ylabel("CLK360 - RX_CLK - T (ps)")
    top.axvline(np.searchsorted(run.out, step_time), color="grey", linestyle=":")
    bottom.step(np.searchsorted(run.out, times[after]), position[after] - settled, where="post")
    bottom.set_ylabel("code - lock (fine steps)")
    bottom.set_xlabel("reference cycle")
    top.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?")
    parser.add_argument("--plot")
    parser.add_argument("--replot", action="store_true", help="plot the last run in the folder, simulating nothing")
    arguments = parser.parse_args(argv)
    setting = bench.Setting("loop", cosimulation.CELLS, [arguments.corner] if arguments.corner else [])
    started = time.monotonic()
    title = f"closed loop on transistors, {setting.corner.name}, 533 MHz (schematic)"

    if arguments.replot:
        run = cosimulation.load(setting)
        _, coarse, preset, ratio = (int(word) for word in
                                       (setting.folder / "schedule.txt").read_text().split("\n")[0].split()[2:])
        times, position = run.log.position(ratio)
        landed = preset_landed(times, position, ratio, coarse, preset, run.log.event_time("preset"))
        plot(arguments.plot, run, ratio, landed, run.log.event_time("step"), title)
        return

    tables = characterize.characterize(setting, codes=FINE_CODES, max_step_ps=cosimulation.MAX_STEP_PS,
                                          options=cosimulation.OPTIONS)
    coarse, lock_fine = choose_lock(tables)
    ratio = tables.ratio(coarse)
    toward_middle = 1 if lock_fine < MIDDLE else -1
    preset = int(round(lock_fine)) + toward_middle * PRESET_OFFSET
    direction = "up" if toward_middle > 0 else "down"
    schedule = (f"{PRESET_CYCLE} preset {tables.band} {coarse} {preset} {ratio}\n"
                f"{STEP_CYCLE} step {STEP_CODES} {direction}\n")
    run = cosimulation.run(setting, schedule, LOGIC_CYCLES * 4)
    minutes = (time.monotonic() - started) / 60

    step_time = run.log.event_time("step")
    times, position = run.log.position(ratio)
    landed = preset_landed(times, position, ratio, coarse, preset, run.log.event_time("preset"))
    start = logiclog.dither_start(times, position, landed)
    before = run.out < step_time
    spe = measure.static_phase_error(run.out[before], run.rx, times, position, run.period, start)
    fine_step = tables.mean_fine_step()
    locked = held_lock(run.log, start, step_time)
    if arguments.plot:
        plot(arguments.plot, run, ratio, landed, step_time, title)
    recovery = measure.recovery_cycles(run.out, run.errors, step_time, spe.mean, fine_step)

    print(f"# band {tables.band} coarse {coarse} lock fine {lock_fine:.1f} preset {preset} ratio {ratio} "
          f"fine step {fine_step:.2f} ps, spe window {spe.cycles} cycles")
    bench.report({"locked": locked, "spe_ps": abs(spe.mean), "spe_signed_ps": spe.mean,
                  "dither_pp_ps": spe.dither_pp, "recovery_cycles": recovery, "minutes": minutes})


if __name__ == "__main__":
    main(sys.argv[1:])
