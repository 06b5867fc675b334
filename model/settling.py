"""Fine delay on every edge after each code change, which sets how long the fine sweep holds a code.

    python3 -m model.settling [CORNER] [--hold CYCLES]
"""

import argparse
import sys

import numpy as np

from burtap import bench, measure

from . import characterize
from .tables import CODES


def settling_errors(delays, hold):
    """Each edge's delay less the last edge's of the same code, as (codes, hold), from the delays of
    every edge of a sweep that holds each code `hold` cycles."""
    delays = np.asarray(delays, dtype=float)
    if hold < 2 or delays.ndim != 1 or delays.size == 0 or delays.size % hold or not np.all(np.isfinite(delays)):
        raise measure.MeasureError(f"need whole codes of {hold} finite edges, got {delays.size} values")
    table = delays.reshape(-1, hold)
    return table - table[:, -1:]


def run(setting, hold):
    """Delay of every edge of a sweep over all codes, `hold` cycles a code, as measure_fine changes codes."""
    period = characterize.core.period_ps(characterize.FREQUENCY_MHZ)
    codes = list(range(CODES))
    reads, changes, _ = characterize.fine_schedule(codes, hold=hold, checks=())
    rising = [characterize.START_PS + cycle * period for cycle in range(reads[-1] + 1)]
    schedule = [(0, 0)] + [(rising[cycle] + characterize.CODE_CHANGE_T * period, code) for cycle, code in changes]
    text = characterize.detector_deck(setting, characterize.FREQUENCY_MHZ, rising, schedule,
                                      rising[-1] + characterize.TAIL_T * period, characterize.FINE_MAX_STEP_PS)
    time, waves = characterize._run_wrdata(setting, text, f"settling_hold{hold}", ["rx_clk", "muxout", "clk360",
                                                                                   "early"])
    mux = characterize._crossings(time, waves["muxout"], setting.vdd)
    out = characterize._crossings(time, waves["clk360"], setting.vdd)
    delays = []
    for cycle in range(reads[0] + 1, reads[-1] + 1):
        edge = characterize._first_after(mux, rising[cycle], "MUXOUT")
        delays.append(characterize._first_after(out, edge, "CLK360") - edge)
    return np.array(delays)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--hold", type=int, default=3)
    arguments = parser.parse_args(argv)
    setting = bench.Setting("settling", characterize.CELLS, [arguments.corner])
    errors = settling_errors(run(setting, arguments.hold), arguments.hold)
    for code, row in enumerate(errors, start=1):
        print(f"# code {code}: " + ", ".join(f"{value:+.2f}" for value in row[:-1]))
    for edge in range(arguments.hold - 1):
        worst = int(np.argmax(np.abs(errors[:, edge])))
        print(f"edge{edge + 1}_worst_ps = {errors[worst, edge]:.3f}")
        print(f"edge{edge + 1}_worst_code = {worst + 1}")


if __name__ == "__main__":
    main(sys.argv[1:])
