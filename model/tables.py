"""Delay, detector and latency tables that the loop model runs on."""

import json
import math
from dataclasses import MISSING, asdict, dataclass, fields
from pathlib import Path

BANDS = 8
TAPS = 16
CODES = 32


class TablesError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TablesError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise TablesError(f"{name} must be finite, got {value}")
    return float(value)


def _row(name, values, count):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise TablesError(f"{name} must hold {count} values")
    return [_number(f"{name}[{index}]", value) for index, value in enumerate(values)]


@dataclass
class Tables:
    corner: str
    band_taps_ps: list
    fixed_ps: float
    fine_ps: list
    bandchk_threshold_t: float   # None where the run left the band check out
    detector_offset_ps: float
    metastable_ps: float
    latency_cycles: int
    source: str
    frequency_mhz: float = 533.0

    def __post_init__(self):
        self.check()

    def check(self):
        """Raise TablesError on a table that no measured part could give."""
        if not isinstance(self.corner, str) or not self.corner:
            raise TablesError("corner must be a name")
        if not isinstance(self.band_taps_ps, (list, tuple)) or len(self.band_taps_ps) != BANDS:
            raise TablesError(f"band_taps_ps must hold {BANDS} bands")
        self.band_taps_ps = [_row(f"band_taps_ps[{band}]", taps, TAPS) for band, taps in enumerate(self.band_taps_ps)]
        for band, taps in enumerate(self.band_taps_ps):
            if taps[0] <= 0 or any(later <= earlier for earlier, later in zip(taps, taps[1:])):
                raise TablesError(f"band {band} taps must be positive and increase along the line")
        for band in range(1, BANDS):
            if self.band_taps_ps[band][-1] <= self.band_taps_ps[band - 1][-1]:
                raise TablesError(f"band {band} is not slower than band {band - 1}")

        self.fine_ps = _row("fine_ps", self.fine_ps, CODES)
        if self.fine_ps[0] != 0:
            raise TablesError(f"fine_ps must start at 0 for code 0, got {self.fine_ps[0]}")
        if any(later <= earlier for earlier, later in zip(self.fine_ps, self.fine_ps[1:])):
            raise TablesError("fine_ps must grow with the code")

        self.fixed_ps = _number("fixed_ps", self.fixed_ps)
        if self.fixed_ps <= 0:
            raise TablesError(f"fixed_ps must be positive, got {self.fixed_ps}")
        if self.bandchk_threshold_t is not None:
            self.bandchk_threshold_t = _number("bandchk_threshold_t", self.bandchk_threshold_t)
            if not 0.9 < self.bandchk_threshold_t < 1.3:
                raise TablesError(f"bandchk_threshold_t {self.bandchk_threshold_t} is no line delay over period")
        self.detector_offset_ps = _number("detector_offset_ps", self.detector_offset_ps)
        self.metastable_ps = _number("metastable_ps", self.metastable_ps)
        if self.metastable_ps < 0:
            raise TablesError(f"metastable_ps must not be negative, got {self.metastable_ps}")
        if isinstance(self.latency_cycles, bool) or not isinstance(self.latency_cycles, int) \
                or self.latency_cycles < 1:
            raise TablesError(f"latency_cycles must be a whole number of cycles from 1, got {self.latency_cycles!r}")
        self.frequency_mhz = _number("frequency_mhz", self.frequency_mhz)
        if self.frequency_mhz <= 0:
            raise TablesError(f"frequency_mhz must be positive, got {self.frequency_mhz}")
        if not isinstance(self.source, str) or not self.source:
            raise TablesError("source must say how the tables were made")

    # Derived figures

    def line_delay_ps(self, band):
        """D = 16 tau of a band, from TAP1 to TAP16 as the band check reads it."""
        taps = self.band_taps_ps[band]
        return TAPS / (TAPS - 1) * (taps[-1] - taps[0])

    def coarse_step_ps(self, band, coarse):
        taps = self.band_taps_ps[band]
        return taps[min(coarse + 1, TAPS - 1)] - taps[min(coarse, TAPS - 2)]

    def mean_fine_step_ps(self):
        return self.fine_ps[-1] / (CODES - 1)

    # Files

    def save(self, path, note=None):
        data = {"note": note} if note else {}
        data.update(asdict(self))
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise TablesError(f"cannot read tables from {path}: {error}") from None
        if not isinstance(data, dict):
            raise TablesError(f"{path} holds no table object")
        data.pop("note", None)
        names = {field.name for field in fields(cls)}
        unknown = sorted(set(data) - names)
        if unknown:
            raise TablesError(f"{path} has unknown fields {', '.join(unknown)}")
        missing = sorted(field.name for field in fields(cls) if field.name not in data and field.default is MISSING)
        if missing:
            raise TablesError(f"{path} lacks {', '.join(missing)}")
        return cls(**data)


def main(argv):
    import argparse

    from burtap import bench

    from . import characterize

    parser = argparse.ArgumentParser(description="measure the model's tables at a corner and write them")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    setting = bench.Setting("tables", characterize.CELLS, [arguments.corner])
    tables, _ = characterize.characterize(setting)
    tables.save(arguments.out, note=f"Generated by `make tables` (python -m model.tables {arguments.corner} "
                                    f"--out {arguments.out}) from schematic runs; regenerate, do not edit.")
    print(f"tables for {arguments.corner} written to {arguments.out}")


if __name__ == "__main__":
    import sys

    main(sys.argv[1:])
