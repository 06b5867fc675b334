"""Edge re-selection on transistors with the logic in d_cosim.

Three forced re-selections with the ratio calibration finds at this corner: one
in lock from a code inside the overlap, one up from code 31 and one down from
code 0, each end code held pinned by the loop.

    python3 -m benches.swap [CORNER]
"""

import argparse
import sys
import time

import numpy as np

from burtap import bench, measure
from benches import characterize, cosimulation

FINE_CODES = [0, 4, 8, 12, 16, 20, 24, 28, 31]
WARMUP_CYCLES = 4
# Logic cycles: preset, re-selection, end of the window. A preset reaches CLK360 three cycles after it is
# scheduled, so each window opens a cycle before its re-selection and the next preset comes a cycle before
# the window closes. The swap in lock comes as tracking starts.
SEGMENTS = (("lock", 4, 9, 14), ("top", 13, 17, 22), ("bottom", 21, 25, 30))
LOGIC_CYCLES = 31


def presets(tables):
    """(coarse, fine, ratio) for a swap in lock and for swaps from codes pinned at 31 and at 0.

    Each ratio is the one calibration finds at that tap's lock. The end presets sit on a tap whose lock
    lies beyond the end, so the loop holds the code pinned there until the re-selection.
    """
    locks = tables.locks()
    if not locks:
        raise measure.MeasureError("no tap locks inside the fine range")
    ratios = {coarse: tables.calibrated_ratio(coarse, fine) for coarse, fine in locks}
    inside = [(coarse, fine) for coarse, fine in locks if ratios[coarse] <= fine <= 31 and coarse < 15]
    if not inside:
        raise measure.MeasureError(f"no lock lies in the overlap for an up swap: {locks}")
    lock = max(inside, key=lambda item: item[1])

    # tap k-1 would lock at f+R past 31, and tap k+1 at f-R below 0
    above = [(coarse, fine) for coarse, fine in locks if coarse > 0 and fine + ratios[coarse] > 31]
    below = [(coarse, fine) for coarse, fine in locks if coarse < 15 and fine - ratios[coarse] < 0]
    if not above or not below:
        raise measure.MeasureError(f"no tap pins at both ends: {locks}")
    top = min(above, key=lambda item: item[1] + ratios[item[0]])
    bottom = max(below, key=lambda item: item[1] - ratios[item[0]])
    return {"lock": (lock[0], int(round(lock[1])), ratios[lock[0]]),
            "top": (top[0] - 1, 31, ratios[top[0]]),
            "bottom": (bottom[0] + 1, 0, ratios[bottom[0]])}


def landed(log, coarse, fine, after, before):
    """First logic cycle from after that shows the preset codes; its start follows the preset's own jump."""
    for cycle in range(after, before + 1):
        if log.column("coarse")[cycle] == coarse and (fine is None or log.column("fine")[cycle] == fine):
            return cycle
    raise measure.MeasureError(f"the preset ({coarse}, {fine}) was not in place by the re-selection at "
                               f"logic cycle {before}")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?")
    arguments = parser.parse_args(argv)
    setting = bench.Setting("swap", cosimulation.CELLS, [arguments.corner] if arguments.corner else [])
    started = time.monotonic()

    tables = characterize.characterize(setting, codes=FINE_CODES, max_step_ps=cosimulation.MAX_STEP_PS,
                                          options=cosimulation.OPTIONS, warmup_cycles=WARMUP_CYCLES)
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
    for name, preset_cycle, reselect_cycle, end_cycle in SEGMENTS:
        # the loop may dither the fine code of the lock segment, never its tap
        coarse, fine, _ = points[name]
        first = landed(run.log, coarse, None if name == "lock" else fine, preset_cycle, reselect_cycle)
        start = logic_times[max(first, reselect_cycle - 1)]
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
