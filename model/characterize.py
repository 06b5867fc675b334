"""Short block runs that give the model's tables at the bench's corner."""

import resource
from contextlib import contextmanager
from dataclasses import dataclass

import numpy as np

from burtap import measure
from benches import bandchk, core

from .tables import BANDS, CODES, TAPS, Tables

CELLS = ["rx", "dstage", "tapbuf", "bandchk", "mux16", "retime", "fine", "dac", "bbpd", "div4", "mon_xor"]
FREQUENCY_MHZ = core.FREQUENCY_MHZ
SOURCE_OHMS = 200
SOURCE_EDGE_PS = 50.0

# Line taps
LINE_OPTIONS = ".option method=trap klu"
LINE_START_PS = 100.0
LINE_WARMUP_CYCLES = 3
# The band select wires take about a period to settle, so a band's taps are read on the wavefront
# that leaves 1.1T after its code changes.
BAND_SETTLE_T = 1.1
# Cycles each band is held: the wavefront read must reach TAP16 before the next band is set, which
# band 7 at ss does 4.1T after its code changes. A process without a row takes the slow one.
BAND_HOLD_CYCLES = {"tt": (2, 3, 3, 3, 3, 3, 3, 4), "ss": (3, 3, 3, 3, 4, 4, 4, 5), "ff": (2, 2, 2, 2, 3, 3, 3, 3)}

# Band check threshold, read on a run whose period shortens cycle by cycle
THRESHOLD_LOW = 1.03
THRESHOLD_HIGH = 1.11
THRESHOLD_STEP = 0.01
THRESHOLD_WARMUP_CYCLES = 3
THRESHOLD_MISFITS = 1

# Fine cell and detector
# The fine cell's input rises this long after EXT_CLK, so that CLK360 meets RX_CLK near code 16
START_PS = 1850.0
# Against 10 ps, a 20 ps maximum step on the fine sweep moved the fine delays by at most 0.74 ps and the
# static phase error by 1.3 ps, and took 37% off the sweep (tt, mux16 and fine extracted, `signoff sim
# signoff/burtap.toml model --corner tt`). The offset ramps keep 10 ps, since at 20 ps the dense ramp read
# EARLY at every skew across the turn.
FINE_MAX_STEP_PS = 20
RAMP_MAX_STEP_PS = 10
HOLD_CODE = 16
FINE_WARMUP_CYCLES = 2
# The code changes this share of a period after the fine cell's input rises, once its edge is out
CODE_CHANGE_T = 0.55
# VFINE takes more than a period to settle after a code change, so a code is read on its second
# cycle, and at ss on its third where the change flips three DAC bits or more (python -m model.settling).
CYCLES_PER_CODE = 2
SLOW_CYCLES_PER_CODE = {"ss": 3}
SLOW_FLIPS = 3
# one code of each kind gets a further cycle, whose edge must match the one read
SETTLE_CHECK_CODES = (2, 8, 16, 24)
SETTLE_TOLERANCE_PS = 0.1
# A mismatch sample needs code 0, which the plant starts at, and the codes a lock placed anywhere from
# code 4 to 28 visits while the offset stays within a code of zero
SAMPLE_CODES = (0,) + tuple(range(3, 29))
# a run goes on this long after its last source edge, for EARLY to be registered
TAIL_T = 1.75

# Skew ramps of CLK360 against RX_CLK at the detector, ps
RAMP_WARMUP_CYCLES = 2
RAMP_WIDE_PS = 120.0
RAMP_WIDE_STEP_PS = 8.0
RAMP_DENSE_STEP_PS = 0.5
MISFIT_SHARE = 0.1
METASTABLE_SEARCH_PS = 4.0
RAMP_SLIDES = 4
RAMP_FILLS = 3

# Latency and fixed path on the whole analog part
LATENCY_STEP_CODES = 8
LATENCY_OPTIONS = ".option method=trap klu"
# APPLY_REQ rises at the first CLK_LOGIC edge after cycle 3 and falls at the first after 11.05T, two logic
# cycles later while the first comes before cycle 7. The fine code is registered on the same CLK_LOGIC edges,
# as the logic presents it, so it changes with the second toggle whichever RX_CLK edge the divider starts on.
# retime's toggle synchroniser has no reset and starts where the operating point leaves it, so the first
# toggle waits until MUXOUT has clocked it; a toggle before that can be lost, and then the first codes are
# never loaded.
LATENCY_FIRST_TOGGLE_T = 3.0
LATENCY_SECOND_TOGGLE_T = 11.05
LATENCY_CYCLES = 20
# the step must move the path by this share of the fine table's step, or the deck did not load the codes
LATENCY_JUMP_SHARE = (0.5, 1.5)
# The fixed path is read on the last edges launched before the second toggle. Once FN has changed, the
# edges still at the first codes move by about 2 ps a cycle through retime's inputs, so they are not used.
SETTLED_EDGES = 2
SETTLED_SPREAD_PS = 2.0
LOCK_WINDOW_T = 0.1


def _crossings(time, values, vdd, direction="rise"):
    return measure.crossings(time, values, vdd / 2, direction, 0.02 * vdd)


def _first_after(edges, time, what):
    later = edges[edges > time]
    if later.size == 0:
        raise measure.MeasureError(f"no {what} edge after {time:.0f} ps")
    return float(later[0])


def _children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class PartClock:
    """CPU seconds of the simulator runs of each part, counted as child processes."""

    def __init__(self):
        self.seconds = {}

    @contextmanager
    def __call__(self, part):
        start = _children_seconds()
        try:
            yield
        finally:
            self.seconds[part] = self.seconds.get(part, 0.0) + _children_seconds() - start

    def minutes(self):
        return {part: seconds / 60 for part, seconds in self.seconds.items()}


def _edges_pwl(rising, periods):
    """Rising edges at `rising`, each falling half its own period later; periods is one value or a list."""
    periods = np.broadcast_to(np.asarray(periods, dtype=float), (len(rising),))
    points = ["0 0"]
    for edge, period in zip(rising, periods):
        fall = edge + period / 2
        points += [f"{edge:.3f}p 0", f"{edge + SOURCE_EDGE_PS:.3f}p {{vdd}}",
                   f"{fall:.3f}p {{vdd}}", f"{fall + SOURCE_EDGE_PS:.3f}p 0"]
    return f"pwl({' '.join(points)})"


# Line taps

def tap_times(time, waves, vdd, launch):
    """RX_CLK rising to each tap for the wavefront launched at the first RX_CLK edge after launch."""
    edge = _first_after(_crossings(time, waves["rx_clk"], vdd), launch, "RX_CLK")
    times, last = [], edge
    for k in range(1, TAPS + 1):
        last = _first_after(_crossings(time, waves[f"tap{k}"], vdd), last, f"TAP{k}")
        times.append(last - edge)
    return np.array(times)


def band_schedule(holds, period, start=LINE_START_PS, warmup=LINE_WARMUP_CYCLES, settle=BAND_SETTLE_T):
    """Source edges, band changes and the source edge each band's taps are read on.

    Band 0 runs from the start and is read after the warm-up. Every later band is set `settle` periods
    before the edge it is read on, and the next band follows holds[band] periods after it.
    Returns (rising edges, [(time, band)], read edge per band, stop time).
    """
    if len(holds) != BANDS or min(holds) < 1:
        raise measure.MeasureError(f"need a hold of at least one cycle for each of {BANDS} bands, got {holds}")
    reads = [warmup]
    for hold in holds[:-1]:
        reads.append(reads[-1] + hold)
    stop = start + (reads[-1] + holds[-1] - settle) * period
    rising = [start + cycle * period for cycle in range(reads[-1] + holds[-1])]
    schedule = [(0, 0)] + [(rising[reads[band]] - settle * period, band) for band in range(1, BANDS)]
    return rising, schedule, reads, stop


class LateBand(measure.MeasureError):
    """A band's wavefront reached TAP16 after the next band was set."""


def measure_taps(setting, frequency_mhz=FREQUENCY_MHZ):
    """Every band's taps at fine code 0, on the line with its tap buffers and the band check, bands upward.

    The run holds each band as long as its process needs. A point away from the process's own corner, such
    as ff at 1.14 V and 125 C, can be slower than that allows, and then runs again with the slow holds.
    """
    slow = BAND_HOLD_CYCLES["ss"]
    holds = BAND_HOLD_CYCLES.get(setting.corner.process, slow)
    try:
        return taps_run(setting, frequency_mhz, holds)
    except LateBand as error:
        if holds == slow:
            raise
        print(f"# {error}, so the taps run again with the slow holds")
        return taps_run(setting, frequency_mhz, slow)


def taps_run(setting, frequency_mhz, holds):
    period = core.period_ps(frequency_mhz)
    rising, schedule, reads, stop = band_schedule(holds, period)
    text = bandchk.deck(setting, period, schedule, stop, source=_edges_pwl(rising, period), options=LINE_OPTIONS)
    setting.run(text, "model_taps")
    names = ["rx_clk"] + [f"tap{k}" for k in range(1, TAPS + 1)] + ["line_long"]
    time, waves = measure.load_wrdata(setting.folder / "waves.txt", names)
    (setting.folder / "waves.txt").rename(setting.folder / "model_taps.txt")

    taps = []
    rx = _crossings(time, waves["rx_clk"], setting.vdd)
    changes = [when for when, _ in schedule[1:]] + [stop]
    for band in range(BANDS):
        launch = rising[reads[band]]
        taps.append(tap_times(time, waves, setting.vdd, launch - 0.3 * period))
        arrival = _first_after(rx, launch - 0.3 * period, "RX_CLK") + taps[-1][-1]
        if arrival > changes[band]:
            raise LateBand(f"band {band} reaches TAP16 at {arrival:.0f} ps, after the next band is set at "
                           f"{changes[band]:.0f} ps")
    return np.array(taps)


# Band check

def threshold_from(ratios, long, misfits_allowed=THRESHOLD_MISFITS):
    """(D/T at which LINE_LONG turns true, bracket width) from readings at ratios, in any order."""
    order = np.argsort(ratios)
    ratios = np.asarray(ratios, dtype=float)[order]
    long = np.asarray(long, dtype=bool)[order]
    if ratios.size < 2 or long[0] or not long[-1]:
        raise measure.MeasureError(f"LINE_LONG must read short at {ratios[0]:.3f}T and long at {ratios[-1]:.3f}T, "
                                   f"read {long[0]} and {long[-1]}")
    misfits = np.array([np.count_nonzero(long[:cut]) + np.count_nonzero(~long[cut:])
                        for cut in range(1, ratios.size)])
    if misfits.min() > misfits_allowed:
        raise measure.MeasureError(f"LINE_LONG turns {misfits.min() + 1} times between {ratios[0]:.3f}T and "
                                   f"{ratios[-1]:.3f}T")
    # a misfit leaves two cuts as good, and the threshold lies between them
    cuts = np.flatnonzero(misfits == misfits.min()) + 1
    low, high = ratios[cuts[0] - 1], ratios[cuts[-1]]
    return float(np.mean((ratios[cuts - 1] + ratios[cuts]) / 2)), float(high - low)


def threshold_periods(delay, warmup=THRESHOLD_WARMUP_CYCLES):
    """Source periods: the warm-up and one more cycle short of the threshold, then one cycle at each ratio
    from THRESHOLD_LOW to THRESHOLD_HIGH, then two to read the last. Returns (periods, first ratio cycle)."""
    ratios = np.arange(THRESHOLD_LOW, THRESHOLD_HIGH + THRESHOLD_STEP / 2, THRESHOLD_STEP)
    short = delay / (THRESHOLD_LOW - 2 * THRESHOLD_STEP)
    periods = [short] * (warmup + 1) + [delay / ratio for ratio in ratios] + [short] * 2
    return np.array(periods), warmup + 1


def measure_threshold(setting, band_delays):
    """D/T at which LINE_LONG turns true, entered from the band below as the band search does.

    The reference period shortens by 0.01 of D a cycle, and each cycle's D and period are read from
    the taps, so every cycle is one bisection step without a run of its own.
    """
    band = bandchk.BAND.get(setting.corner.process, 3)
    delay = float(band_delays[band])
    periods, first = threshold_periods(delay)
    rising = LINE_START_PS + np.concatenate([[0.0], np.cumsum(periods)])
    change = rising[first] - BAND_SETTLE_T * periods[0]
    schedule = [(0, max(band - 1, 0)), (change, band)]
    stop = rising[-1] + 0.5 * periods[-1]
    text = bandchk.deck(setting, periods[first], schedule, stop,
                        source=_edges_pwl(rising, np.append(periods, periods[-1])), options=LINE_OPTIONS)
    setting.run(text, "model_threshold")
    names = ["rx_clk"] + [f"tap{k}" for k in range(1, TAPS + 1)] + ["line_long"]
    time, waves = measure.load_wrdata(setting.folder / "waves.txt", names)
    (setting.folder / "waves.txt").rename(setting.folder / "model_threshold.txt")
    ratios, long = threshold_readings(time, waves, setting.vdd, rising, periods, range(first, len(periods) - 2))
    threshold, _ = threshold_from(ratios, long)
    return threshold, band


def threshold_readings(time, waves, vdd, rising, periods, cycles):
    """D/T and LINE_LONG for the wavefront of each source cycle in `cycles`.

    The band check samples TAP16 at the next wavefront's TAP1, so T is the time between the two TAP1
    edges, and LINE_LONG is read just before the TAP1 edge after that.
    """
    tap1 = _crossings(time, waves["tap1"], vdd)
    ratios, long = [], []
    for cycle in cycles:
        if not 0 <= cycle < len(periods) - 1:
            raise measure.MeasureError(f"cycle {cycle} has no later cycle to read its LINE_LONG on")
        taps = tap_times(time, waves, vdd, rising[cycle] - 0.3 * periods[cycle])
        start = _first_after(tap1, rising[cycle], "TAP1")
        sampled = _first_after(tap1, start + 0.5 * periods[cycle], "TAP1")
        read = _first_after(tap1, sampled + 0.5 * periods[cycle + 1], "TAP1")
        ratios.append(TAPS / (TAPS - 1) * (taps[-1] - taps[0]) / (sampled - start))
        long.append(bandchk.line_long(time, waves["line_long"], vdd, read - 0.05 * periods[cycle], periods[cycle]))
    return np.array(ratios), np.array(long)


# Fine cell and detector

def _run_wrdata(setting, text, name, nodes):
    setting.run(text, name)
    time, waves = measure.load_wrdata(setting.folder / "bench.txt", [f"v({node})" for node in nodes])
    (setting.folder / "bench.txt").rename(setting.folder / f"{name}.txt")
    return time, {node: waves[f"v({node})"] for node in nodes}


def detector_deck(setting, frequency_mhz, rising, codes, stop, max_step_ps):
    """RX_CLK from the receiver and CLK360 from the fine cell and DAC, into the detector, with their loads
    as in burtap_core. Two kit inverters fed through a resistor stand in for the multiplexer's output stage,
    with the rising edges at `rising`; codes is the fine schedule, (time, code)."""
    period = core.period_ps(frequency_mhz)
    # KLU loses the operating point of some mismatch samples, which the default solver finds
    lines = [f"* burtap fine cell and detector at {frequency_mhz:g} MHz", setting.includes(),
             ".option method=trap", core.supply(), core.reference(frequency_mhz),
             "xrx ext_clk rx_clk vdd 0 rx",
             "xwire_rx rx_clk 0 cparasitic c=30f",
             "xdiv rx_clk clk_logic vdd 0 div4",
             "xwire_clk_logic clk_logic 0 cparasitic c=10f",
             "xfirst_stage rx_clk line1 0 0 0 0 vdd 0 dstage",
             "xwire_line1 line1 0 cparasitic c=8f",
             "xmonitor rx_clk clk360 mon_en mon_pulse vdd 0 mon_xor",
             core.bit_pwl("mon_en", "mon_en", [(0, 0)]),
             f"vmux mux_source 0 {_edges_pwl(rising, period)}",
             f"rmux mux_source mux_in {SOURCE_OHMS}",
             "xmux_first mux_b mux_in vdd 0 sg13g2_inv_1",
             "xmux_driver muxout mux_b vdd 0 sg13g2_inv_2",
             "xwire_muxout muxout 0 cparasitic c=2f",
             "xretime_select clk_s muxout vdd 0 sg13g2_inv_1",
             "xfine muxout vfine clk360 vdd 0 fine",
             "xdac f0 f1 f2 f3 f4 vfine vdd 0 dac",
             "xwire_vfine vfine 0 cparasitic c=6f",
             "xwire_clk360 clk360 0 cparasitic c=20f",
             "xretime_clock gclk clk360 vss_tie vdd 0 sg13g2_lgcp_1",
             "vss_tie vss_tie 0 0",
             "xbbpd rx_clk clk360 early vdd 0 bbpd",
             "xwire_early early 0 cparasitic c=10f",
             "xlogic early_b early vdd 0 sg13g2_inv_1",
             core.code_bits("f", codes, 5),
             ".save v(rx_clk) v(muxout) v(clk360) v(early)",
             f".tran 2p {stop:.0f}p 0 {max_step_ps}p",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata bench.txt v(rx_clk) v(muxout) v(clk360) v(early)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _skews_and_decisions(time, waves, vdd, period, rising):
    """For each source edge: CLK360 less the RX_CLK edge nearest it, EARLY as registered for that edge,
    and the index of that RX_CLK edge."""
    rx = _crossings(time, waves["rx_clk"], vdd)
    out = _crossings(time, waves["clk360"], vdd)
    skews, decisions, paired = [], [], []
    for source in rising:
        edge = _first_after(out, source, "CLK360")
        index = int(np.argmin(np.abs(rx - edge)))
        skews.append(edge - rx[index])
        paired.append(index)
        read = np.searchsorted(time, rx[index] + 0.9 * period)
        if read >= time.size:
            raise measure.MeasureError(f"the run ends before EARLY is read for the edge at {rx[index]:.0f} ps")
        level = waves["early"][read] / vdd
        if 0.1 < level < 0.9:
            raise measure.MeasureError(f"EARLY sits at {level:.2f} of the supply at {time[read]:.0f} ps")
        decisions.append(level > 0.5)
    return np.array(skews), np.array(decisions), np.array(paired)


@dataclass
class Sweep:
    """What the fine sweep tells the offset ramps: every cycle's skew and decision, the skew at HOLD_CODE
    on source cycle held_cycle, and the RX_CLK edges of the run, of which held_edge faced that cycle."""
    skews: np.ndarray
    decisions: np.ndarray
    held: float
    held_cycle: int
    rx_edges: np.ndarray
    held_edge: int
    period: float

    def drift_ps(self, cycle):
        """How much later RX_CLK comes on source cycle `cycle` than the held cycle's edge implies.

        The receiver's input coupling settles over the first ten cycles, and every run from the same
        operating point repeats it, so a ramp aims its skews with the sweep's own RX_CLK edges."""
        index = self.held_edge + cycle - self.held_cycle
        if not 0 <= index < self.rx_edges.size:
            raise measure.MeasureError(f"the sweep holds no RX_CLK edge for cycle {cycle}")
        return float(self.rx_edges[index] - self.rx_edges[self.held_edge] - (cycle - self.held_cycle) * self.period)


def fine_schedule(codes, warmup=FINE_WARMUP_CYCLES, hold=CYCLES_PER_CODE, slow_hold=None,
                  checks=SETTLE_CHECK_CODES):
    """Cycle each code is read on, code changes as (cycle, code) with the change after that cycle's edge,
    and (code, earlier cycle, read cycle) for the codes held a cycle longer. codes[0] runs from the start,
    and a change that flips SLOW_FLIPS bits or more is held slow_hold cycles where that is given."""
    reads, changes, settle = [warmup - 1], [], []
    for previous, code in zip(codes, codes[1:]):
        changes.append((reads[-1], code))
        cycles = slow_hold if slow_hold and bin(previous ^ code).count("1") >= SLOW_FLIPS else hold
        extra = 1 if code in checks else 0
        reads.append(reads[-1] + cycles + extra)
        if extra:
            settle.append((code, reads[-1] - 1, reads[-1]))
    return reads, changes, settle


def _fine_run(setting, frequency_mhz, codes, name, warmup=FINE_WARMUP_CYCLES, checks=()):
    """One sweep through `codes` in order, the first from the start; returns the MUXOUT to CLK360 delay of
    the edge each code is read on, the schedule's settle checks as moved delays, and the waves."""
    period = core.period_ps(frequency_mhz)
    reads, changes, settle = fine_schedule(codes, warmup, slow_hold=SLOW_CYCLES_PER_CODE.get(setting.corner.process),
                                           checks=checks)
    rising = [START_PS + cycle * period for cycle in range(reads[-1] + 1)]
    schedule = [(0, codes[0])] + [(rising[cycle] + CODE_CHANGE_T * period, code) for cycle, code in changes]
    text = detector_deck(setting, frequency_mhz, rising, schedule, rising[-1] + TAIL_T * period, FINE_MAX_STEP_PS)
    time, waves = _run_wrdata(setting, text, name, ["rx_clk", "muxout", "clk360", "early"])
    mux = _crossings(time, waves["muxout"], setting.vdd)
    out = _crossings(time, waves["clk360"], setting.vdd)

    def delay(cycle):
        edge = _first_after(mux, rising[cycle], "MUXOUT")
        return _first_after(out, edge, "CLK360") - edge

    moved = [(code, delay(later) - delay(earlier)) for code, earlier, later in settle]
    return np.array([delay(cycle) for cycle in reads]), moved, reads, rising, time, waves


def measure_fine(setting, frequency_mhz=FREQUENCY_MHZ, codes=None, check_settling=True):
    """Fine delay over code 0 at each of `codes` (all 32 by default, NaN for any left out), read on the last
    edge of each code, and the code-0 delay.

    The skew of CLK360 against RX_CLK sweeps with the code, so every cycle's decision of the detector is
    returned as well, in a Sweep whose held skew at code 16 the offset's dense ramp starts from.
    """
    codes = list(range(CODES)) if codes is None else [int(code) for code in codes]
    if codes[0] != 0 or HOLD_CODE not in codes or len(set(codes)) != len(codes) or min(codes) < 0 \
            or max(codes) >= CODES:
        raise measure.MeasureError(f"the fine sweep needs distinct codes from 0 that hold {HOLD_CODE}, got {codes}")
    period = core.period_ps(frequency_mhz)
    read, moved, reads, rising, time, waves = _fine_run(setting, frequency_mhz, codes, "model_fine",
                                                        checks=SETTLE_CHECK_CODES if check_settling else ())
    for code, shift in moved:
        if abs(shift) > SETTLE_TOLERANCE_PS:
            raise measure.MeasureError(f"fine code {code} moved {shift:.2f} ps from its second to its third cycle, "
                                       f"so VFINE has not settled when the sweep reads it")
    delays = np.full(CODES, np.nan)
    delays[codes] = read

    skews, decisions, paired = _skews_and_decisions(time, waves, setting.vdd, period, rising[FINE_WARMUP_CYCLES:])
    held_cycle = reads[codes.index(HOLD_CODE)]
    held = held_cycle - FINE_WARMUP_CYCLES
    sweep = Sweep(skews, decisions, float(skews[held]), held_cycle, _crossings(time, waves["rx_clk"], setting.vdd),
                  int(paired[held]), period)
    return delays - delays[0], float(delays[0]), sweep


def missing_runs(fine):
    """Runs of codes that a fine table leaves out, each led by the measured code below it, as
    [(anchor, first, last)]. Code 0 must be measured."""
    fine = np.asarray(fine, dtype=float)
    if fine.size != CODES or not np.isfinite(fine[0]):
        raise measure.MeasureError(f"a fine table holds {CODES} codes from a measured code 0, got {fine.size}")
    runs = []
    for code in np.flatnonzero(~np.isfinite(fine)):
        if runs and runs[-1][2] == code - 1:
            runs[-1] = (runs[-1][0], runs[-1][1], int(code))
        else:
            runs.append((int(code) - 1, int(code), int(code)))
    return runs


def fill_fine(setting, fine, frequency_mhz=FREQUENCY_MHZ):
    """The fine table with every code it left out measured.

    Each run of missing codes gets a short sweep of its own that starts at the measured code below it and
    steps up one code at a time, as the full sweep does, so a sample whose lock moves off its codes sweeps a
    few codes rather than all 32. The anchor's reading ties the new codes to the table.
    """
    fine = np.array(fine, dtype=float)
    for anchor, first, last in missing_runs(fine):
        codes = [anchor] + list(range(first, last + 1))
        # one more warm-up cycle than the full sweep, since the anchor is read straight from the operating point
        read, _, _, _, _, _ = _fine_run(setting, frequency_mhz, codes, f"model_fine_{first}_{last}",
                                        warmup=FINE_WARMUP_CYCLES + 1)
        fine[first:last + 1] = fine[anchor] + read[1:] - read[0]
    return fine


def offset_from(skews, decisions):
    """(offset, metastable width, bracket width) from decisions at skews: EARLY while CLK360 is early.

    The turn is the cut that leaves fewest early readings above it and late ones below, and any
    misfit within METASTABLE_SEARCH_PS of it counts as the metastable window.
    """
    order = np.argsort(skews)
    skews, decisions = np.asarray(skews, dtype=float)[order], np.asarray(decisions, dtype=bool)[order]
    if decisions.all() or not decisions.any():
        raise measure.MeasureError(f"EARLY reads {bool(decisions[0])} at every skew from {skews[0]:.1f} to "
                                   f"{skews[-1]:.1f} ps")
    misfits = np.array([np.count_nonzero(~decisions[:cut]) + np.count_nonzero(decisions[cut:])
                        for cut in range(1, skews.size)])
    if misfits.min() > MISFIT_SHARE * skews.size:
        raise measure.MeasureError(f"EARLY does not turn off as CLK360 comes later: {misfits.min()} of "
                                   f"{skews.size} readings disagree with the best turn")
    cuts = np.flatnonzero(misfits == misfits.min()) + 1
    cut = int(cuts[cuts.size // 2])
    offset = (skews[cut - 1] + skews[cut]) / 2
    near = np.abs(skews - offset) <= METASTABLE_SEARCH_PS
    early, late = skews[near & decisions], skews[near & ~decisions]
    metastable = max(0.0, float(early.max() - late.min())) if early.size and late.size else 0.0
    return float(offset), metastable, float(skews[cut] - skews[cut - 1])


def ramp_edges(wanted, sweep, warmup=RAMP_WARMUP_CYCLES, start=START_PS):
    """Source edges that put CLK360 at each wanted skew at fine code 16, after `warmup` cycles at the first.

    The held cycle of the sweep fixes the path from a source edge to CLK360, and the sweep's RX_CLK edges
    correct each cycle for the receiver's settling."""
    wanted = np.concatenate([np.full(warmup, wanted[0]), np.asarray(wanted, dtype=float)])
    return [start + cycle * sweep.period + target - sweep.held + sweep.drift_ps(cycle)
            for cycle, target in enumerate(wanted)]


def _ramp(setting, name, wanted, sweep, frequency_mhz):
    """Decisions at fine code 16 with CLK360 aimed at each wanted skew; returns the skews met and EARLY."""
    period = core.period_ps(frequency_mhz)
    # the warm-up already sits at the first skew, since a jump upsets the first decision after it
    rising = ramp_edges(wanted, sweep, RAMP_WARMUP_CYCLES)
    text = detector_deck(setting, frequency_mhz, rising, [(0, HOLD_CODE)], rising[-1] + TAIL_T * period,
                         RAMP_MAX_STEP_PS)
    time, waves = _run_wrdata(setting, text, name, ["rx_clk", "muxout", "clk360", "early"])
    skews, decisions, _ = _skews_and_decisions(time, waves, setting.vdd, period, rising[RAMP_WARMUP_CYCLES:])
    return skews, decisions


def slid_ramp(wanted, decisions, step=RAMP_DENSE_STEP_PS):
    """The next dense ramp where one read the same decision at every skew: its own width on, toward the turn.

    A detector whose decision depends on the cycle before can turn elsewhere on the sweep's coarse steps than
    on the ramp's fine ones, so the ramp moves on instead of failing, and the turn is read from every ramp
    run, since it can fall between two of them.
    """
    wanted, decisions = np.asarray(wanted, dtype=float), np.asarray(decisions, dtype=bool)
    if decisions.size == 0 or (decisions.any() and not decisions.all()):
        raise measure.MeasureError("the ramp holds the turn or no decision, so it needs no slide")
    width = wanted[-1] - wanted[0] + step
    return wanted + width if decisions[0] else wanted - width


def sliding_ramps(setting, name, wanted, sweep, frequency_mhz, step):
    """Skews and decisions of ramps run from `wanted` on, each slid by its own width toward the turn while
    every ramp so far has read one decision, up to RAMP_SLIDES times."""
    found, found_decisions = np.zeros(0), np.zeros(0, dtype=bool)
    for _ in range(RAMP_SLIDES + 1):
        skews, decisions = _ramp(setting, name, wanted, sweep, frequency_mhz)
        found, found_decisions = np.append(found, skews), np.append(found_decisions, decisions)
        if found_decisions.any() and not found_decisions.all():
            break
        wanted = slid_ramp(wanted, decisions, step)
    return found, found_decisions


def dense_skews(offset, bracket):
    """Skews of a dense ramp across a turn at offset that is bracket wide, a step beyond either side."""
    return offset + np.arange(-bracket / 2 - RAMP_DENSE_STEP_PS, bracket / 2 + 1.01 * RAMP_DENSE_STEP_PS,
                              RAMP_DENSE_STEP_PS)


def measure_offset(setting, sweep, frequency_mhz=FREQUENCY_MHZ):
    """Detector offset: the fine sweep's decisions place the turn, and a dense ramp at code 16 across it
    measures it. Where the sweep holds no turn, a wide ramp finds it first, slid on while it holds none."""
    try:
        offset, _, bracket = offset_from(sweep.skews, sweep.decisions)
    except measure.MeasureError:
        wanted = sweep.held + np.arange(-RAMP_WIDE_PS, RAMP_WIDE_PS + 0.1, RAMP_WIDE_STEP_PS)
        wide, wide_decisions = sliding_ramps(setting, "model_offset_wide", wanted, sweep, frequency_mhz,
                                             RAMP_WIDE_STEP_PS)
        offset, _, bracket = offset_from(wide, wide_decisions)
    dense, dense_decisions = sliding_ramps(setting, "model_offset_dense", dense_skews(offset, bracket), sweep,
                                           frequency_mhz, RAMP_DENSE_STEP_PS)
    offset, metastable, bracket = offset_from(dense, dense_decisions)

    # The ramps aim with the sweep's RX_CLK edges, read at its larger time step, so their skews land a few ps
    # off and unevenly, and slid ramps can leave a gap at the turn. Fills across the gap close it, each twice
    # as dense as the last and aimed by where the last one landed.
    aim = 0.0
    for fill in range(RAMP_FILLS):
        if bracket <= 2 * RAMP_DENSE_STEP_PS:
            break
        step = RAMP_DENSE_STEP_PS / 2 ** fill
        wanted = offset - aim + np.arange(-bracket / 2 - step, bracket / 2 + 1.01 * step, step)
        name = "model_offset_fill" if fill == 0 else f"model_offset_fill{fill + 1}"
        skews, decisions = _ramp(setting, name, wanted, sweep, frequency_mhz)
        aim = float(np.median(np.asarray(skews) - wanted))
        dense, dense_decisions = np.append(dense, skews), np.append(dense_decisions, decisions)
        offset, metastable, bracket = offset_from(dense, dense_decisions)
    if bracket > 2 * RAMP_DENSE_STEP_PS or metastable > METASTABLE_SEARCH_PS:
        raise measure.MeasureError(f"the dense ramp left a gap of {bracket:.2f} ps at the turn of EARLY")
    return offset, metastable


# Fixed path and latency on the whole analog part

def core_deck(setting, frequency_mhz, band, coarse, first_fine, second_fine, stop):
    """burtap_core with its codes from kit buffers and APPLY_REQ and FN from kit flip-flops on CLK_LOGIC.

    The flip-flops are reset for the first cycle. APPLY_REQ toggles at the first CLK_LOGIC edge after
    LATENCY_FIRST_TOGGLE_T, which loads the first codes, and again at the first after LATENCY_SECOND_TOGGLE_T, where FN takes the
    second fine code, which that toggle loads.
    """
    period = core.period_ps(frequency_mhz)
    select = core.gray(coarse)
    lines = [f"* burtap latency from APPLY_REQ to CLK360 at {frequency_mhz:g} MHz",
             setting.includes(["dline", "path", "burtap_core"]), LATENCY_OPTIONS,
             core.supply(), core.reference(frequency_mhz),
             "xcore ext_clk rx_clk clk360 early clk_logic line_long b0 b1 b2 fn0 fn1 fn2 fn3 fn4 sn0 sn1 sn2 sn3 "
             "apply_req mon_en mon_pulse vdd 0 burtap_core",
             core.bit_pwl("mon_en", "mon_en", [(0, 0)]),
             core.code_bits("b", [(0, band)], 3),
             core.code_bits("sn", [(0, select)], 4),
             core.code_bits("fn_d", [(0, first_fine), (LATENCY_SECOND_TOGGLE_T * period, second_fine)], 5),
             "".join(f"xfn{bit} fn{bit} clk_logic fn_d{bit} apply_reset vdd 0 sg13g2_dfrbpq_1\n" for bit in range(5)),
             core.bit_pwl("apply_d", "apply_d", [(0, 0), (LATENCY_FIRST_TOGGLE_T * period, 1),
                                                   (LATENCY_SECOND_TOGGLE_T * period, 0)]),
             core.bit_pwl("apply_reset", "apply_reset", [(0, 0), (0.8 * period, 1)]),
             "xapply apply_req clk_logic apply_d apply_reset vdd 0 sg13g2_dfrbpq_1",
             "xwire_apply apply_req 0 cparasitic c=10f",
             f".tran 2p {stop:.0f}p 0 20p",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata core.txt v(rx_clk) v(clk360) v(clk_logic) v(apply_req)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latency_from(rx, out, logic, toggles, period, jump):
    """(latency in reference cycles, CLK360 edge times at the first codes, index of the first moved edge)
    from the edge times of a latency run.

    The second toggle is launched by the RX_CLK edge before its CLK_LOGIC edge. Each CLK360 edge is taken
    against the RX_CLK edge nearest it, which samples it in lock, and the first edge after that launch
    whose path has moved by more than half the jump carries the new code. The last SETTLED_EDGES edges
    launched before the second toggle, a cycle or more after the first toggle's codes arrived, give the
    path at the first codes.
    """
    rx, out, logic, toggles = (np.asarray(values, dtype=float) for values in (rx, out, logic, toggles))
    if toggles.size != 2:
        raise measure.MeasureError(f"APPLY_REQ toggled {toggles.size} times, not twice")
    clock = logic[logic < toggles[-1]]
    if clock.size == 0:
        raise measure.MeasureError("no CLK_LOGIC edge before the second toggle")
    launched_by = int(np.searchsorted(rx, clock[-1])) - 1
    first_clock = logic[logic < toggles[0]]
    if first_clock.size == 0:
        raise measure.MeasureError("no CLK_LOGIC edge before the first toggle")
    first_launch = int(np.searchsorted(rx, first_clock[-1])) - 1

    nearest = np.array([int(np.argmin(np.abs(rx - edge))) for edge in out])
    paths = out - rx[nearest] + period
    after = np.flatnonzero(nearest > launched_by)
    if after.size == 0:
        raise measure.MeasureError("no CLK360 edge after the second toggle's launch")
    changed = after[np.abs(paths[after] - paths[after[0] - 1]) > abs(jump) / 2] if after[0] > 0 else after[:0]
    if changed.size == 0:
        raise measure.MeasureError(f"no CLK360 edge moved by the {jump:.0f} ps of the fine step")
    moved = int(changed[0])
    latency = int(nearest[moved] - launched_by)
    before = np.flatnonzero(nearest[:moved] <= launched_by)
    settled = before[-SETTLED_EDGES:]
    if settled.size < SETTLED_EDGES or nearest[settled[0]] < first_launch + latency + 1:
        raise measure.MeasureError(f"fewer than {SETTLED_EDGES} edges at the first codes before the step")
    spread = float(np.ptp(paths[settled]))
    if spread > SETTLED_SPREAD_PS:
        raise measure.MeasureError(f"the {SETTLED_EDGES} edges before the step spread over {spread:.1f} ps, so the "
                                   f"first codes had not settled")
    moved_by = float(paths[moved] - np.mean(paths[settled]))
    low, high = LATENCY_JUMP_SHARE
    if not low <= moved_by / jump <= high:
        raise measure.MeasureError(f"the step moved the path by {moved_by:.1f} ps against the fine table's "
                                   f"{jump:.1f} ps, so the first codes were not the ones loaded")
    return latency, paths[settled], moved


def measure_latency(setting, taps, fine, band, coarse, first_fine, frequency_mhz=FREQUENCY_MHZ):
    """Latency in reference cycles, the fixed path and the error from lock at the first fine code, from one
    step of eight fine codes near lock."""
    period = core.period_ps(frequency_mhz)
    second_fine = first_fine + LATENCY_STEP_CODES
    text = core_deck(setting, frequency_mhz, band, coarse, first_fine, second_fine, LATENCY_CYCLES * period)
    setting.run(text, "model_latency")
    names = ["v(rx_clk)", "v(clk360)", "v(clk_logic)", "v(apply_req)"]
    time, waves = measure.load_wrdata(setting.folder / "core.txt", names)
    (setting.folder / "core.txt").rename(setting.folder / "model_latency.txt")
    vdd = setting.vdd

    rx = _crossings(time, waves["v(rx_clk)"], vdd)
    out = _crossings(time, waves["v(clk360)"], vdd)
    logic = _crossings(time, waves["v(clk_logic)"], vdd)
    toggles = np.sort(np.concatenate([_crossings(time, waves["v(apply_req)"], vdd, "rise"),
                                      _crossings(time, waves["v(apply_req)"], vdd, "fall")]))
    latency, paths, _ = latency_from(rx, out, logic, toggles, period, fine[second_fine] - fine[first_fine])
    path = float(np.mean(paths))
    return latency, path - taps[band][coarse] - fine[first_fine], path - period


def lock_codes(taps, fixed, fine, period):
    """Band whose delay lies nearest 1.15T, the last tap whose code-0 path is early, and the fine code to T."""
    delays = TAPS / (TAPS - 1) * (taps[:, -1] - taps[:, 0])
    band = int(np.argmin(np.abs(delays / period - 1.15)))
    paths = taps[band] + fixed
    early = np.flatnonzero(paths <= period)
    if early.size == 0:
        raise measure.MeasureError(f"no tap of band {band} is early at {period:.0f} ps")
    coarse = int(early[-1])
    code = int(np.clip(np.searchsorted(fine, period - paths[coarse]), 0, CODES - 1 - LATENCY_STEP_CODES))
    return band, coarse, code


# All tables

def characterize_detector(setting, frequency_mhz=FREQUENCY_MHZ, codes=None, check_settling=True, clock=None):
    """What moves the static phase error: the fine delays and the detector's offset and window."""
    clock = clock or PartClock()
    with clock("fine"):
        fine, fine_code0, sweep = measure_fine(setting, frequency_mhz, codes, check_settling)
    with clock("offset"):
        offset, metastable = measure_offset(setting, sweep, frequency_mhz)
    return fine, fine_code0, offset, metastable


def characterize(setting, frequency_mhz=FREQUENCY_MHZ, threshold=True, clock=None, latency_codes=None):
    """Measure every table at the setting's corner; returns (Tables, notes).

    Without threshold the band check is left out, which tracking and recovery runs do not need.
    latency_codes(taps, fixed, fine, period, offset, previous) gives the (band, coarse, fine) of the latency
    run in place of lock_codes, with previous the (band, coarse) of the run before or None. The run is
    repeated once where latency_codes, given the measured fixed path, leaves the run's tap for another.
    """
    clock = clock or PartClock()
    period = core.period_ps(frequency_mhz)
    with clock("taps"):
        taps = measure_taps(setting, frequency_mhz)
    fine, fine_code0, offset, metastable = characterize_detector(setting, frequency_mhz, clock=clock)

    # first guess: the fine cell and about 1.3 coarse steps for the tap buffer and the multiplexer
    fixed = fine_code0 + 1.3 * float(np.mean(np.diff(taps, axis=1)))
    def choose(fixed, previous=None):
        if latency_codes is None:
            return lock_codes(taps, fixed, fine, period)
        return latency_codes(taps, fixed, fine, period, offset, previous)

    with clock("latency"):
        for attempt in range(2):
            band, coarse, code = choose(fixed)
            latency, fixed, error = measure_latency(setting, taps, fine, band, coarse, code, frequency_mhz)
            kept = latency_codes is None or attempt == 1 or choose(fixed, (band, coarse))[:2] == (band, coarse)
            if abs(error) < LOCK_WINDOW_T * period and kept:
                break
        else:
            raise measure.MeasureError(f"the latency run sat {error:.0f} ps from lock twice")

    if threshold:
        delays = TAPS / (TAPS - 1) * (taps[:, -1] - taps[:, 0])
        with clock("threshold"):
            threshold, threshold_band = measure_threshold(setting, delays)
        check = f"band check threshold from a shortening period on band {threshold_band}"
    else:
        threshold, check = None, "no band check threshold"
    source = (f"{setting.corner.name} corner, schematic, {frequency_mhz:g} MHz: taps from the line with its "
              f"tap buffers and band check, {check}, fine delays "
              f"from the fine cell and DAC, detector offset from skew ramps at the detector, fixed path and "
              f"latency from burtap_core")
    notes = {"fine_code0_ps": fine_code0, "latency_codes": (band, coarse, code, code + LATENCY_STEP_CODES),
             "latency_error_ps": error, "latency_runs": attempt + 1, "cpu_minutes": clock.minutes()}
    tables = Tables(setting.corner.name, taps.tolist(), fixed, fine.tolist(), threshold, offset, metastable,
                    latency, source, frequency_mhz)
    return tables, notes
