"""Edge re-selection on transistors with the logic in d_cosim.

Three forced re-selections with the ratio measured at this corner: one in lock
from a code inside the overlap, one up from code 31 and one down from code 0.

    python3 -m benches.swap [CORNER]
"""

import argparse
import sys
import time

import numpy as np

from burtap import bench, measure
from benches import characterize, cosimulation

FINE_CODES = [0, 4, 8, 12, 16, 20, 24, 28, 31]
# logic cycles: preset, re-selection, end of the window. A preset reaches CLK360
# about three logic cycles after it is scheduled, so the window opens one cycle
# before the re-selection, with the preset's own jump left out.
SEGMENTS = (("lock", 4, 20, 30), ("top", 32, 37, 42), ("bottom", 44, 49, 54))
LOGIC_CYCLES = 56
WINDOW_BEFORE = 1


def presets(tables):
    locks = tables.locks()
    if not locks:
        raise measure.MeasureError("no tap locks inside the fine range")
    inside = [(coarse, fine) for coarse, fine in locks
              if tables.ratio(coarse) <= fine <= 31 and coarse < 15]
    if not inside:
        raise measure.MeasureError(f"no lock lies in the overlap for an up swap: {locks}")
    lock = max(inside, key=lambda item: item[1])
    top = max(locks, key=lambda item: item[1])
    bottom = min((item for item in locks if item[0] > 0), key=lambda item: item[1])

    # each tap keeps the ratio calibration finds at its own lock, then drifts to the end it swaps from
    points = {}
    for name, (coarse, fine), code in (("lock", lock, int(round(lock[1]))), ("top", top, 31), ("bottom", bottom, 0)):
        points[name] = (coarse, code, tables.calibrated_ratio(coarse, fine))
    return points


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?")
    arguments = parser.parse_args(argv)
    setting = bench.Setting("swap", cosimulation.CELLS, [arguments.corner] if arguments.corner else [])
    started = time.monotonic()

    tables = characterize.characterize(setting, codes=FINE_CODES, max_step_ps=cosimulation.MAX_STEP_PS,
                                          options=cosimulation.OPTIONS)
    points = presets(tables)
    schedule = ""
    for name, preset_cycle, reselect_cycle, _ in SEGMENTS:
        coarse, fine, ratio = points[name]
        schedule += f"{preset_cycle} preset {tables.band} {coarse} {fine} {ratio}\n"
        schedule += f"{reselect_cycle} reselect\n"
    run = cosimulation.run(setting, schedule, LOGIC_CYCLES * 4, name="swap")
    minutes = (time.monotonic() - started) / 60

    logic_times = run.log.column("time_ps")
    worst_pp, runts, missing, extra = 0.0, 0, 0, 0
    for index, (name, preset_cycle, reselect_cycle, end_cycle) in enumerate(SEGMENTS):
        # the loop may dither the fine code of the lock segment, never its tap
        held = (run.log.column("coarse")[reselect_cycle], run.log.column("fine")[reselect_cycle])
        if held[0] != points[name][0] or name != "lock" and held[1] != points[name][1]:
            raise measure.MeasureError(f"the {name} preset {points[name][:2]} was not in place at the "
                                       f"re-selection, the logic held {held}")
        start = logic_times[reselect_cycle - WINDOW_BEFORE]
        stop = logic_times[end_cycle]
        pp = measure.peak_to_peak(run.out, run.errors, start, stop)
        clock = measure.runts(run.time, run.columns["clk360"], setting.vdd, run.period, start, stop)
        edges = measure.missing_edges(run.out, run.rx, run.period, start, stop)
        refused = run.log.column("reselect_refused")[end_cycle]
        coarse_after = run.log.column("coarse")[end_cycle]
        print(f"# {name}: preset coarse, fine and ratio {points[name]}, "
              f"coarse after {coarse_after}, refused {refused}, pp {pp:.1f} ps, runts {clock.total}, "
              f"missing {edges.missing}, extra {edges.extra}")
        if refused or coarse_after == points[name][0]:
            raise measure.MeasureError(f"the {name} re-selection did not take place")
        worst_pp = max(worst_pp, pp)
        runts += clock.total
        missing += edges.missing
        extra += edges.extra
    bench.report({"pp_ps": worst_pp, "runts": runts, "missing_edges": missing, "extra_edges": extra,
                  "minutes": minutes})


if __name__ == "__main__":
    main(sys.argv[1:])
