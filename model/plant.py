"""Sampled plant: delay path, retime, detector and monitor, one reference cycle at a time."""

from collections import deque

import numpy as np

from .tables import CODES, TAPS

# Longest line the band check reads as long, in periods
LINE_LONG_MAX_T = 1.6
# Ladder LSB is T/256 of phase error, so code 31 is full scale at 0.121T
LADDER_STEPS = 256
# Edges the monitor's averager holds, about its 100 ns settling at 533 MHz
MONITOR_EDGES = 53


def from_gray(code):
    binary = 0
    while code:
        binary ^= code
        code >>= 1
    return binary


class Plant:
    """The analog part of burtap as the logic sees it.

    Each call of reference_cycle is one RX_CLK rising edge n. The detector
    compares the CLK360 edge nearest that RX_CLK edge, whose path is
    P = t_tap(band, coarse) + t_fixed + t_fine(fine), and its decision is
    registered on the falling edge, so the logic reads it at its first clock
    after edge n + 1. An APPLY_REQ toggle seen at edge n reaches the edge
    sampled at n + latency_cycles, with the fine and select codes together.
    The band drives the line directly and acts from the next edge.
    """

    def __init__(self, tables, frequency_mhz, seed=1):
        self.tables = tables
        self.set_frequency(frequency_mhz)
        self.random = np.random.default_rng(seed)
        self.band = 0
        self.coarse = 0
        self.fine = 0
        self.cycle = 0
        self.shift = 0.0
        self.phase_error_ps = None
        self.early = False
        self._line_band = 0
        self._apply_req = 0
        self._pending = deque()
        self._errors = deque(maxlen=MONITOR_EDGES)

    # Delay path

    def set_frequency(self, frequency_mhz):
        if not frequency_mhz > 0:
            raise ValueError(f"frequency must be positive, got {frequency_mhz}")
        self.frequency_mhz = float(frequency_mhz)
        self.period_ps = 1e6 / self.frequency_mhz

    def shift_ps(self, delta_ps):
        """Add delta_ps to the path from now on, as a phase step of CLK360."""
        self.shift += float(delta_ps)

    def path_ps(self, band, coarse, fine):
        if not (0 <= band < len(self.tables.band_taps_ps) and 0 <= coarse < TAPS and 0 <= fine < CODES):
            raise ValueError(f"codes out of range: band {band}, coarse {coarse}, fine {fine}")
        return self.tables.band_taps_ps[band][coarse] + self.tables.fixed_ps + self.tables.fine_ps[fine]

    def line_long(self, band):
        if self.tables.bandchk_threshold_t is None:
            raise ValueError(f"the {self.tables.corner} tables hold no band check threshold")
        ratio = self.tables.line_delay_ps(band) / self.period_ps
        return self.tables.bandchk_threshold_t <= ratio <= LINE_LONG_MAX_T

    def error_ps(self, band, coarse, fine):
        """CLK360 less the nearest RX_CLK edge for these codes, within half a period."""
        error = self.path_ps(band, coarse, fine) + self.shift - self.period_ps
        return (error + self.period_ps / 2) % self.period_ps - self.period_ps / 2

    # Register state

    def preset(self, band, coarse, fine):
        """Codes already in the analog registers, as at the start of a run begun in lock."""
        self.path_ps(band, coarse, fine)
        self.band = self._line_band = band
        self.coarse, self.fine = coarse, fine
        self._pending.clear()

    @property
    def codes(self):
        return self.band, self.coarse, self.fine

    # One RX_CLK edge

    def reference_cycle(self, band, apply_req, fine_next, select_next):
        """Advance one RX_CLK edge with the logic's outputs as they stand after it; returns EARLY."""
        while self._pending and self._pending[0][0] <= self.cycle:
            _, self.fine, self.coarse = self._pending.popleft()
        self.band = self._line_band

        error = self.error_ps(self.band, self.coarse, self.fine)
        offset = self.tables.detector_offset_ps
        if abs(error - offset) < self.tables.metastable_ps / 2:
            self.early = bool(self.random.integers(2))
        else:
            self.early = error < offset
        self.phase_error_ps = error
        self._errors.append(abs(error))

        apply_req = int(bool(apply_req))
        if apply_req != self._apply_req:
            self._apply_req = apply_req
            self._pending.append((self.cycle + self.tables.latency_cycles, int(fine_next), from_gray(int(select_next))))
        self._line_band = int(band)
        self.cycle += 1
        return self.early

    # Monitor

    def monitor(self, code):
        """Comparator output at ladder code 0 to 31: the averaged |phase error| above code T/256."""
        if not 0 <= code < CODES:
            raise ValueError(f"ladder code must lie in 0 to 31, got {code}")
        if not self._errors:
            return False
        return float(np.mean(self._errors)) > code * self.period_ps / LADDER_STEPS
