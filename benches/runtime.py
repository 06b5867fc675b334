"""Run time of the whole loop deck a reference cycle, with KLU and with SPARSE.

    python3 -m benches.runtime [CORNER] [--cycles N] [--jobs J]

Not a sign-off bench: it prints where the time of the transistor decks goes, so
that deck lengths can be planned. Run it on a quiet machine, since the seconds
follow the load and only the ratios carry over.
"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from burtap import bench, kit
from benches import cosimulation

SOLVERS = {"klu": ".option klu", "sparse": ".option sparse"}
# a preset inside the range at every corner, so that the codes move once as in every deck
SCHEDULE = "4 preset 3 9 16 14\n"
def timed(corner, solver, cycles):
    setting = bench.Setting(f"runtime_{solver}", cosimulation.CELLS, [corner])
    options = re.sub(r"(?m)^\.option (klu|sparse)$", "", cosimulation.OPTIONS).strip()
    started = time.monotonic()
    cosimulation.compile_logic(setting.folder)
    (setting.folder / "schedule.txt").write_text(SCHEDULE)
    text, _ = cosimulation.deck(setting, cycles)
    text = text.replace(cosimulation.OPTIONS, f"{options}\n{SOLVERS[solver]}")
    text = text.replace("\nrun\n", "\nrun\nrusage all\n")
    log = setting.run(text, "loop", 120)
    return kit.run_statistics(log), (time.monotonic() - started) / 60


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--cycles", type=int, default=48, help="reference cycles")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = dict(zip(SOLVERS, pool.map(lambda solver: timed(arguments.corner, solver, arguments.cycles),
                                              SOLVERS)))
    for solver, (found, minutes) in results.items():
        cycles = arguments.cycles
        print(f"{solver}: operating point {found['analysis'] - found['transient']:.1f} s, "
              f"transient {found['transient'] / cycles:.2f} s a cycle, "
              f"{found['points'] / cycles:.0f} points and {found['iterations'] / found['points']:.2f} iterations "
              f"a point, device load {100 * found['load'] / found['transient']:.0f}% of the transient, "
              f"{minutes:.2f} minutes in all")


if __name__ == "__main__":
    main(sys.argv[1:])
