"""Edge re-selection on transistors with the logic in d_cosim.

Three forced re-selections with the ratio calibration finds at this corner: one
in lock from a code inside the overlap, one up from code 31 and one down from
code 0, each end code held pinned by the loop.

    python3 -m benches.swap [CORNER] [--frequency MHZ]
"""

import argparse
import sys
import time

import numpy as np

from burtap import bench, logiclog, measure
from benches import core, cosimulation, pathtables

FINE_CODES = [0, 4, 8, 12, 16, 20, 24, 28, 31]
# Logic cycles of each preset and re-selection. Codes reach CLK360 three to four reference cycles after the
# log first shows them, so each window opens a logic cycle after the preset shows and closes AFTER_CYCLES
# after the re-selection shows. The first preset is in place at reset and shows as taken at cycle 6, where
# tracking starts. The later commands go through the register block and show in the log about two cycles
# after the cycle they are scheduled for, so the swap in lock shows at 10, four cycles after the take
# (signoff sim signoff/burtap.toml swap --corner tt, mux16 and fine extracted).
SEGMENTS = (("lock", 0, 8), ("top", 12, 15), ("bottom", 19, 22))
AFTER_CYCLES = 3
LOGIC_CYCLES = 30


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


def pick_band(found):
    """The first tables, from the search's band upward, that give every preset; fails if none does."""
    misses = []
    for tables in found:
        try:
            points = presets(tables)
        except measure.MeasureError as error:
            misses.append(f"band {tables.band}: {error}")
            continue
        for miss in misses:
            print(f"# {miss}")
        print(f"# band {tables.band} serves the swaps, the search picks band {found[0].band}")
        return tables, points
    raise measure.MeasureError("no band serves the swaps: " + "; ".join(misses))


def windows(log, points):
    """(first, last) log lines of each segment's window, from the line after its preset shows to AFTER_CYCLES
    after its re-selection shows.

    The first preset shows from the first line, since it is in place at reset, and counts as shown once the
    code controller has taken it.
    """
    coarse_log, fine_log = log.column("coarse"), log.column("fine")
    events = [int(np.searchsorted(log.column("cycle"), cycle)) for cycle, kind, _ in log.events
              if kind in ("preset", "reselect")]
    if len(events) != 2 * len(SEGMENTS):
        raise measure.MeasureError(f"the log holds {len(events)} presets and re-selections, expected "
                                   f"{2 * len(SEGMENTS)}")
    presets_at, reselects_at = events[0::2] + [coarse_log.size], events[1::2]
    presets_at[0] = max(presets_at[0], logiclog.preset_taken(log) + 1)

    landings = []
    for index, (name, _, _) in enumerate(SEGMENTS):
        coarse, fine, _ = points[name]
        shown = [line for line in range(presets_at[index], presets_at[index + 1])
                 if coarse_log[line] == coarse and fine_log[line] == fine]
        if not shown:
            raise measure.MeasureError(f"the {name} preset ({coarse}, {fine}) never shows in the log")
        landings.append(shown[0])
    landings.append(coarse_log.size)

    found = []
    for index, (name, _, _) in enumerate(SEGMENTS):
        coarse = points[name][0]
        moved = [line for line in range(landings[index], landings[index + 1]) if coarse_log[line] != coarse]
        if not moved or moved[0] < reselects_at[index]:
            raise measure.MeasureError(f"the {name} tap did not move at its re-selection")
        last = moved[0] + AFTER_CYCLES
        if last >= landings[index + 1]:
            raise measure.MeasureError(f"the {name} window ends at logic cycle {last}, past the next preset "
                                       f"or the log")
        found.append((landings[index] + 1, last))
    return found


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?")
    parser.add_argument("--frequency", type=float, default=core.FREQUENCY_MHZ, help="reference, MHz")
    arguments = parser.parse_args(argv)
    folder = "swap" if arguments.frequency == core.FREQUENCY_MHZ else f"swap_{arguments.frequency:g}"
    setting = bench.Setting(folder, cosimulation.CELLS, [arguments.corner] if arguments.corner else [])
    started = time.monotonic()

    # With a fine range under two coarse steps, the lock on the search's band can lie below R, where no
    # up swap reaches. The re-selection in lock then runs on the next longer band whose lock allows one.
    found = pathtables.measure_tables(setting, arguments.frequency, FINE_CODES, cosimulation.MAX_STEP_PS,
                                      cosimulation.OPTIONS, every_band=True)
    tables, points = pick_band(found)
    schedule = ""
    for name, preset_cycle, reselect_cycle in SEGMENTS:
        coarse, fine, ratio = points[name]
        schedule += f"{preset_cycle} preset {tables.band} {coarse} {fine} {ratio}\n"
        schedule += f"{reselect_cycle} reselect\n"
    deck_started = time.monotonic()
    run = cosimulation.run(setting, schedule, LOGIC_CYCLES * 4, name="swap", frequency_mhz=arguments.frequency)
    minutes = (time.monotonic() - started) / 60
    deck_minutes = (time.monotonic() - deck_started) / 60

    logic_times = run.log.column("time_ps")
    worst_pp, runts, missing, extra = 0.0, 0, 0, 0
    for (name, _, _), (first, last) in zip(SEGMENTS, windows(run.log, points)):
        start, stop = logic_times[first], logic_times[last]
        pp = measure.peak_to_peak(run.out, run.errors, start, stop)
        clock = measure.runts(run.time, run.columns["clk360"], setting.vdd, run.period, start, stop)
        edges = measure.missing_edges(run.out, run.rx, run.period, start, stop)
        print(f"# {name}: preset coarse, fine and ratio {points[name]}, logic cycles {first} to {last}, "
              f"coarse after {run.log.column('coarse')[last]}, pp {pp:.1f} ps, runts {clock.total}, "
              f"missing {edges.missing}, extra {edges.extra}")
        worst_pp = max(worst_pp, pp)
        runts += clock.total
        missing += edges.missing
        extra += edges.extra
    bench.report({"pp_ps": worst_pp, "runts": runts, "missing_edges": missing, "extra_edges": extra,
                  "deck_minutes": deck_minutes, "minutes": minutes})


if __name__ == "__main__":
    main(sys.argv[1:])
