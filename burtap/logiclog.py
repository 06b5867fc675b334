"""The per-cycle log that the logic writes under d_cosim."""

from pathlib import Path
from typing import NamedTuple

import numpy as np

from .measure import MeasureError

COLUMNS = ("cycle", "time_ps", "early", "band", "coarse", "fine", "ratio_valid", "apply_req", "lock",
           "pinned", "reselect_refused")


class LogicLog(NamedTuple):
    cycles: dict
    events: list

    def column(self, name):
        return self.cycles[name]

    def event_time(self, kind, occurrence=0):
        """Time of the logic edge at which an event was scheduled, in ps."""
        found = [cycle for cycle, what, _ in self.events if what == kind]
        if len(found) <= occurrence:
            raise MeasureError(f"the log holds {len(found)} {kind} events, not {occurrence + 1}")
        index = np.searchsorted(self.cycles["cycle"], found[occurrence])
        if index >= len(self.cycles["cycle"]) or self.cycles["cycle"][index] != found[occurrence]:
            raise MeasureError(f"no log line for cycle {found[occurrence]}")
        return float(self.cycles["time_ps"][index])

    def position(self, ratio):
        """Log times and the code as one number of fine steps, so that a swap is no change."""
        if ratio < 1:
            raise MeasureError(f"ratio {ratio} can't place coarse and fine codes on one axis")
        return self.cycles["time_ps"], self.cycles["coarse"] * ratio + self.cycles["fine"]


def preset_taken(log):
    """Index of the log line of the logic edge that takes the first preset.

    The code controller sets ratio_valid as it takes a preset with a ratio, and a line shows the state
    before its edge, so the edge is the one logged just before ratio_valid first reads 1.
    """
    presets = [(cycle, values) for cycle, kind, values in log.events if kind == "preset"]
    if not presets:
        raise MeasureError("the log holds no preset")
    cycle, values = presets[0]
    if len(values) != 4 or values[3] == "0":
        raise MeasureError(f"the first preset carries no ratio, so its landing can't be read: {values}")
    cycles = log.column("cycle")
    valid = np.flatnonzero((log.column("ratio_valid") == 1) & (cycles > cycle))
    if valid.size == 0:
        raise MeasureError(f"the preset scheduled for cycle {cycle} was never taken")
    if valid[0] == 0 or np.any(log.column("ratio_valid")[:valid[0]] != 0):
        raise MeasureError("ratio_valid reads 1 before the first preset is taken")
    return int(valid[0]) - 1


def dither_start(times, position, after):
    """Time of the code change that ends the approach: the last change before the first reversal after `after`."""
    times = np.asarray(times, dtype=float)
    position = np.asarray(position, dtype=float)
    change = np.flatnonzero(np.diff(position) != 0) + 1
    change = change[times[change] >= after]
    if change.size < 2:
        raise MeasureError(f"the code changes {change.size} times after {after} ps, so no reversal")
    direction = np.sign(position[change] - position[change - 1])
    reversal = np.flatnonzero(direction[1:] != direction[:-1])
    if reversal.size == 0:
        raise MeasureError(f"the code never reverses after {after} ps")
    return float(times[change[reversal[0]]])


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no logic log at {path}")
    rows, events = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] == "#":
            continue
        if words[0] == "event":
            if len(words) < 3:
                raise MeasureError(f"{path}:{number}: event line too short")
            events.append((int(words[1]), words[2], words[3:]))
            continue
        if len(words) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(words)} fields, expected {len(COLUMNS)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable field in {line!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} cycles")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) != 1) or np.any(np.diff(table[:, 1]) <= 0):
        raise MeasureError(f"{path}: cycles or times do not increase one by one")
    cycles = {name: table[:, index] for index, name in enumerate(COLUMNS)}
    for name in COLUMNS[2:]:
        cycles[name] = cycles[name].astype(int)
    return LogicLog(cycles, events)
