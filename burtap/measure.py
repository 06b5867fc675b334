"""Edge, phase and delay-line measurements on ngspice waveforms and bench tables."""

from pathlib import Path
from typing import NamedTuple

import numpy as np

WINDOW_LOW = 1.05
WINDOW_HIGH = 1.3
F_LOW_MHZ = 480.0
F_HIGH_MHZ = 600.0
HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1
RUNT_BAND_FRACTION = 0.02


class MeasureError(ValueError):
    pass


def _vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a NaN or infinite value")
    return array


def _increasing(name, values, minimum=1):
    array = _vector(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} must be strictly increasing")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} must be finite, got {value}")
    return number


def _positive(name, value):
    number = _scalar(name, value)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {value}")
    return number


def _window(start, stop):
    start, stop = _scalar("start", start), _scalar("stop", stop)
    if stop <= start:
        raise MeasureError(f"window {start} to {stop} is empty")
    return start, stop


def _count(name, values, count):
    array = _vector(name, values, 1)
    if array.size != count:
        raise MeasureError(f"{name} must hold exactly {count} values, got {array.size}")
    return array


def _band_delays(values, minimum):
    delays = _vector("band delays", values, minimum)
    if np.any(delays <= 0):
        raise MeasureError("band delays must be positive")
    return delays


def _reference(rx_clk, period):
    reference = _increasing("RX_CLK edges", rx_clk, 2)
    period = _positive("period", period)

    # A period in the wrong unit would let every edge match, so it must agree with the edges
    spacing = float(np.median(np.diff(reference)))
    if abs(spacing / period - 1) > 0.2:
        raise MeasureError(f"period {period} does not match the RX_CLK edge spacing {spacing:.6g}")
    return reference, period


# Waveform files

def load_wrdata(path, names):
    """Read `wrdata FILE v(a) v(b) ...` into (time in ps, {name: column}).

    Both layouts are read: a time column before every vector (the default) and
    a single time column (wr_singlescale). A name line (wr_vecnames) is checked
    against the names.
    """
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"names must be distinct and not empty, got {names}")
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")

    # name line
    header = None
    try:
        float(rows[0][1][0])
    except ValueError:
        header = [token.lower() for token in rows[0][1]]
        rows = rows[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")

    width = len(rows[0][1])
    if width == 2 * len(names):
        single = False
    elif width == len(names) + 1:
        single = True
    else:
        raise MeasureError(f"{path} has {width} columns, which fits neither layout for {len(names)} vectors")
    if header is not None:
        expected = ["time"] + names if single else [word for name in names for word in ("time", name)]
        if header != [word.lower() for word in expected]:
            raise MeasureError(f"{path} holds vectors {header}, expected {expected}")

    # numbers
    table = np.empty((len(rows), width))
    for index, (number, tokens) in enumerate(rows):
        if len(tokens) != width:
            raise MeasureError(f"{path} line {number} has {len(tokens)} columns, expected {width}")
        try:
            table[index] = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric: {' '.join(tokens)}") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a NaN or infinite value")

    # time columns
    time = table[:, 0]
    if not single:
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], time):
                raise MeasureError(f"{path} time column {column + 1} differs from the first")
    else:
        # A vector equal to time is a second time column, so the names do not fit this file
        for column in range(1, width):
            if np.array_equal(table[:, column], time):
                raise MeasureError(f"{path} column {column + 1} repeats time, so it holds fewer vectors than names")
    steps = np.diff(time)
    if np.any(steps <= 0):
        number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise MeasureError(f"{path} time does not increase at line {number}")

    values = range(1, width) if single else range(1, width, 2)
    return time * 1e12, {name: table[:, column].copy() for name, column in zip(names, values)}


# Crossings

def crossings(time, values, level, direction, band):
    """Times at which values cross level in direction "rise" or "fall".

    A crossing counts once the signal has gone from beyond level - band to
    beyond level + band (or the reverse), so a wiggle inside the band is not
    counted twice. Its time is the last crossing of level before the signal
    leaves the band, by linear interpolation.
    """
    time = _increasing("time", time, 2)
    values = _vector("values", values, 2)
    if values.size != time.size:
        raise MeasureError(f"time has {time.size} samples and values {values.size}")
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be rise or fall, got {direction!r}")
    level = _scalar("level", level)
    band = _scalar("band", band)
    if band < 0:
        raise MeasureError(f"band must be zero or more, got {band}")

    sign = 1.0 if direction == "rise" else -1.0
    shifted = sign * (values - level)
    state = np.where(shifted > band, 1, np.where(shifted < -band, -1, 0))

    # passes through the band
    known = np.flatnonzero(state)
    if known.size == 0:
        return np.empty(0)
    arrivals = known[1:][(state[known[1:]] == 1) & (state[known[:-1]] == -1)]
    departures = known[:-1][(state[known[1:]] == 1) & (state[known[:-1]] == -1)]

    times = []
    for start, end in zip(departures, arrivals):
        segment = shifted[start:end + 1]
        below = segment[:-1] < 0
        above = segment[1:] >= 0
        index = start + int(np.flatnonzero(below & above)[-1])
        low, high = shifted[index], shifted[index + 1]
        times.append(time[index] + (time[index + 1] - time[index]) * (-low) / (high - low))
    return np.array(times)


# Phase

def phase_errors(clk360, rx_clk, period):
    """Every CLK360 edge's time minus the nearest RX_CLK edge."""
    edges = _increasing("CLK360 edges", clk360, 1)
    reference, period = _reference(rx_clk, period)

    after = np.clip(np.searchsorted(reference, edges), 1, reference.size - 1)
    before = after - 1
    nearest = np.where(np.abs(edges - reference[before]) <= np.abs(reference[after] - edges),
                       reference[before], reference[after])
    errors = edges - nearest
    far = np.flatnonzero(np.abs(errors) > period / 2)
    if far.size:
        raise MeasureError(f"CLK360 edge at {edges[far[0]]:.6g} has no RX_CLK edge within half a period")
    return errors


class StaticPhase(NamedTuple):
    mean: float
    cycles: int
    dither_pp: float
    codes: tuple


def static_phase_error(clk360, rx_clk, code_times, codes, period, start, minimum_cycles=64):
    """Mean phase error over whole dither periods after start.

    code_times and codes give the fine code (for example the per-cycle log).
    The window runs from the first code change at or after start into a code
    that a later change enters again, to the last change into that code, so it
    holds whole dither periods whichever way the loop approached. It takes the
    CLK360 edges from its start up to but not including its end. The codes
    logged inside the window are returned too, so that a dither over more than
    two neighbours shows.
    """
    edges = _increasing("CLK360 edges", clk360, 2)
    code_times = _increasing("code times", code_times, 2)
    codes = _vector("codes", codes, 2)
    if codes.size != code_times.size:
        raise MeasureError(f"{code_times.size} code times but {codes.size} codes")
    start = _scalar("start", start)
    if minimum_cycles < 1:
        raise MeasureError(f"minimum_cycles must be at least 1, got {minimum_cycles}")

    changed = np.flatnonzero(np.diff(codes) != 0) + 1
    changed = changed[(code_times[changed] >= max(start, edges[0])) & (code_times[changed] <= edges[-1])]
    entered = codes[changed]
    first = next((index for index in range(changed.size) if np.any(entered[index + 1:] == entered[index])), None)
    if first is None:
        raise MeasureError(f"no fine code after {start} is entered twice, so no whole dither period")
    last = changed[np.flatnonzero(entered == entered[first])[-1]]
    begin, end = code_times[changed[first]], code_times[last]

    inside = (edges >= begin) & (edges < end)
    cycles = int(np.count_nonzero(inside))
    if cycles < minimum_cycles:
        raise MeasureError(f"whole dither periods after {start} span {cycles} cycles, fewer than {minimum_cycles}")
    errors = phase_errors(edges[inside], rx_clk, period)
    logged = codes[(code_times >= begin) & (code_times < end)]
    return StaticPhase(float(np.mean(errors)), cycles, float(np.ptp(errors)),
                       tuple(int(code) for code in np.unique(logged)))


def peak_to_peak(edge_times, errors, start, stop):
    """Peak-to-peak phase error of the edges from start to stop."""
    edge_times = _increasing("edge times", edge_times, 1)
    errors = _vector("errors", errors, 1)
    if errors.size != edge_times.size:
        raise MeasureError(f"{edge_times.size} edge times but {errors.size} errors")
    start, stop = _window(start, stop)

    inside = (edge_times >= start) & (edge_times <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two edges between {start} and {stop}")
    return float(np.ptp(errors[inside]))


# Supply ripple

def launch_delays(clk360, rx_clk, period, nominal):
    """Each CLK360 edge less the RX_CLK edge that launched it, about nominal earlier.

    The launching edge is the RX_CLK edge nearest the CLK360 edge less nominal,
    within a quarter period. Successive CLK360 edges must come from successive
    RX_CLK edges, so a missing or extra edge raises. Returns (launch times, delays).
    """
    edges = _increasing("CLK360 edges", clk360, 1)
    reference, period = _reference(rx_clk, period)
    nominal = _positive("nominal delay", nominal)

    index = np.clip(np.searchsorted(reference, edges - nominal), 1, reference.size - 1)
    index = np.where(np.abs(edges - nominal - reference[index - 1]) <= np.abs(reference[index] - edges + nominal),
                     index - 1, index)
    delays = edges - reference[index]
    far = np.flatnonzero(np.abs(delays - nominal) > period / 4)
    if far.size:
        raise MeasureError(f"CLK360 edge at {edges[far[0]]:.6g} has no RX_CLK edge {nominal:.6g} before it, "
                           f"within a quarter period")
    skipped = np.flatnonzero(np.diff(index) != 1)
    if skipped.size:
        raise MeasureError(f"CLK360 edges at {edges[skipped[0]]:.6g} and {edges[skipped[0] + 1]:.6g} do not come "
                           f"from successive RX_CLK edges")
    return reference[index], delays


def cycle_means(time, values, start, period, cycles):
    """Mean of values over each of `cycles` periods from start, by the trapezoid rule on the samples."""
    time = _increasing("time", time, 2)
    values = _vector("values", values, 2)
    if values.size != time.size:
        raise MeasureError(f"time has {time.size} samples and values {values.size}")
    start, period = _scalar("start", start), _positive("period", period)
    if cycles < 1:
        raise MeasureError(f"cycles must be at least 1, got {cycles}")
    bounds = start + period * np.arange(cycles + 1)
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise MeasureError(f"{cycles} cycles from {start} run outside the waveform, {time[0]} to {time[-1]}")

    # running integral at each sample, then on to each bound from the sample before it
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    before = np.searchsorted(time, bounds, side="right") - 1
    level = np.interp(bounds, time, values)
    at = integral[before] + (bounds - time[before]) * (values[before] + level) / 2
    return np.diff(at) / period


class PathRipple(NamedTuple):
    pp: float
    mean: float
    cycles: int


def path_ripple(time, rx_clk, clk360, vdd, period, nominal, start, stop):
    """Peak-to-peak and mean RX_CLK to CLK360 delay, rising edges, over the RX_CLK edges from start to stop.

    Every RX_CLK rising edge in the window must have its CLK360 edge.
    """
    vdd = _positive("vdd", vdd)
    period, nominal = _positive("period", period), _positive("nominal delay", nominal)
    start, stop = _window(start, stop)
    band = RUNT_BAND_FRACTION * vdd
    reference = crossings(time, rx_clk, vdd / 2, "rise", band)
    edges = crossings(time, clk360, vdd / 2, "rise", band)

    # edges outside the window, such as those of the start-up, are not paired
    edges = edges[(edges >= start + nominal - period / 2) & (edges <= stop + nominal + period / 2)]
    if edges.size == 0:
        raise MeasureError(f"CLK360 never rises for the RX_CLK edges between {start} and {stop}")
    launches, delays = launch_delays(edges, reference, period, nominal)

    wanted = np.count_nonzero((reference >= start) & (reference <= stop))
    inside = (launches >= start) & (launches <= stop)
    if np.count_nonzero(inside) != wanted:
        raise MeasureError(f"{wanted} RX_CLK edges between {start} and {stop} but {np.count_nonzero(inside)} "
                           f"reach CLK360")
    pp = peak_to_peak(launches, delays, start, stop)
    return PathRipple(pp, float(np.mean(delays[inside])), int(wanted))


# Clock integrity

class Runts(NamedTuple):
    narrow: int
    short: int
    glitches: int

    @property
    def total(self):
        return self.narrow + self.short + self.glitches


def runts(time, values, vdd, period, start, stop):
    """Runt pulses and glitches of one clock in the window from start to stop.

    Pulses lie between vdd/2 crossings and count when they lie wholly in the
    window. A pulse is narrow under T/4, short when a high pulse stays under
    0.9 vdd or a low pulse above 0.1 vdd, and a pulse that is both counts once,
    as narrow. A glitch leaves the top (or bottom) band inside a pulse and
    comes back without crossing vdd/2.
    """
    time = _increasing("time", time, 2)
    values = _vector("values", values, 2)
    vdd = _positive("vdd", vdd)
    period = _positive("period", period)
    start, stop = _window(start, stop)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the waveform, {time[0]} to {time[-1]}")

    # The band at vdd/2 is kept narrow so that a pulse which barely crosses it is still judged as a pulse
    band = RUNT_BAND_FRACTION * vdd
    rises = crossings(time, values, vdd / 2, "rise", band)
    falls = crossings(time, values, vdd / 2, "fall", band)
    marks = sorted([(t, 1) for t in rises] + [(t, -1) for t in falls])

    narrow = short = glitches = 0
    high_pulses = low_pulses = 0
    for (begin, kind), (end, _) in zip(marks[:-1], marks[1:]):
        if begin < start or end > stop:
            continue
        samples = values[(time > begin) & (time < end)]
        if kind == 1:
            high_pulses += 1
            settled = samples > HIGH_FRACTION * vdd
        else:
            low_pulses += 1
            settled = samples < LOW_FRACTION * vdd
        if end - begin < period / 4:
            narrow += 1
        elif not np.any(settled):
            short += 1
        if np.any(settled):
            entries = np.count_nonzero(np.diff(settled.astype(int)) == 1) + int(settled[0])
            glitches += int(entries) - 1
    if high_pulses == 0 or low_pulses == 0:
        raise MeasureError(f"no whole high and low pulse between {start} and {stop}")
    return Runts(narrow, short, glitches)


class EdgeCount(NamedTuple):
    missing: int
    extra: int


def missing_edges(clk360, rx_clk, period, start, stop):
    """RX_CLK edges from start to stop with no CLK360 edge, or more than one, within half a period."""
    edges = _vector("CLK360 edges", clk360, 0)
    if edges.size and np.any(np.diff(edges) <= 0):
        raise MeasureError("CLK360 edges must be strictly increasing")
    reference, period = _reference(rx_clk, period)
    start, stop = _window(start, stop)

    # An RX_CLK edge on each side shows that the run covers every interval
    if reference[0] >= start or reference[-1] <= stop:
        raise MeasureError(f"RX_CLK edges do not reach beyond the window {start} to {stop}")
    centres = reference[(reference >= start) & (reference <= stop)]
    if centres.size == 0:
        raise MeasureError(f"no RX_CLK edge between {start} and {stop}")

    counts = (np.searchsorted(edges, centres + period / 2, side="left")
              - np.searchsorted(edges, centres - period / 2, side="left"))
    return EdgeCount(int(np.count_nonzero(counts == 0)), int(np.count_nonzero(counts > 1)))


def recovery_cycles(edge_times, errors, step_time, locked, fine_step, hold=8):
    """Reference cycles from a phase step until the error stays within one fine step of locked.

    The first edge after step_time is cycle 1. The error must leave the band
    after the step, and the settled run must last at least hold edges to the
    end of the data.
    """
    edge_times = _increasing("edge times", edge_times, 2)
    errors = _vector("errors", errors, 2)
    if errors.size != edge_times.size:
        raise MeasureError(f"{edge_times.size} edge times but {errors.size} errors")
    fine_step = _positive("fine step", fine_step)
    locked = _scalar("locked phase", locked)
    step_time = _scalar("step time", step_time)
    if not edge_times[0] < step_time < edge_times[-1]:
        raise MeasureError(f"step at {step_time} lies outside the edges")

    after = errors[edge_times > step_time]
    outside = np.flatnonzero(np.abs(after - locked) > fine_step)
    if outside.size == 0:
        raise MeasureError("the phase error never left one fine step of lock, so the step did not act")
    settled = after.size - 1 - outside[-1]
    if settled < hold:
        raise MeasureError(f"the phase error holds within one fine step for only the last {settled} edges")
    return int(outside[-1]) + 2


def locked_phase(edge_times, errors, start, stop, decisions, step_up, step_down):
    """Phase at which a loop preset to one code will dither, from the edges at that code.

    The edges from start to stop all run at the preset code. The detector's
    decisions taken there say on which side the lock lies (1 for CLK360 early,
    so the loop steps up), and the loop will dither between the preset code and
    that neighbour. The result is the phase midway between the two, with the
    neighbour step_up (or step_down) from the preset code.
    """
    edge_times = _increasing("edge times", edge_times, 1)
    errors = _vector("errors", errors, 1)
    if errors.size != edge_times.size:
        raise MeasureError(f"{edge_times.size} edge times but {errors.size} errors")
    start, stop = _window(start, stop)
    step_up, step_down = _positive("step up", step_up), _positive("step down", step_down)
    decisions = _vector("decisions", decisions, 1)
    if np.any((decisions != 0) & (decisions != 1)):
        raise MeasureError("decisions must be 0 or 1")

    inside = errors[(edge_times >= start) & (edge_times < stop)]
    if inside.size < 4:
        raise MeasureError(f"{inside.size} edges between {start} and {stop}, fewer than 4")
    if np.ptp(inside) > min(step_up, step_down):
        raise MeasureError(f"the phase moves {np.ptp(inside):.1f} ps between {start} and {stop}, "
                           f"more than a fine step, so the preset had not settled")

    # a tie leaves the side of the lock, and with it the dither, undecided
    early = int(np.count_nonzero(decisions))
    late = decisions.size - early
    if early == late:
        raise MeasureError(f"{early} early and {late} late decisions, so the side of the lock is unknown")
    mean = float(np.mean(inside))
    return mean + step_up / 2 if early > late else mean - step_down / 2


def agreement_pct(model, reference):
    """|model - reference| / reference, in percent."""
    model = _scalar("model", model)
    reference = _positive("reference", reference)
    if model < 0:
        raise MeasureError(f"model must not be negative, got {model}")
    return 100 * abs(model - reference) / reference


# Delay line

def tap_spacings(tap_times):
    """The fifteen spacings between the sixteen tap edges of one band."""
    return np.diff(_increasing("tap times", _count("tap times", tap_times, 16), 16))


class FineLine(NamedTuple):
    steps: np.ndarray
    range: float
    max_step: float


def fine_figures(delays):
    """Steps, range and largest step of the 32 fine delays, code 0 first."""
    delays = _count("fine delays", delays, 32)
    steps = np.diff(delays)
    if np.any(steps <= 0):
        raise MeasureError(f"fine delay does not grow with code at code {int(np.argmax(steps <= 0)) + 1}")
    return FineLine(steps, float(delays[-1] - delays[0]), float(steps.max()))


def fine_range(delays):
    """Fine delay at code 31 less code 0, code 0 first, also where the delay does not grow at every code."""
    delays = _count("fine delays", delays, 32)
    return float(delays[-1] - delays[0])


def worst_magnitude(values):
    """Size of the largest of some signed figures, such as one static phase error a frequency."""
    return float(np.max(np.abs(_vector("values", values, 1))))


class WindowError(NamedTuple):
    ratio: int
    worst: float


def window_error(delays, coarse_step):
    """Worst |delay(f+R) - delay(f) - coarse step| with R = round(coarse step / mean fine step)."""
    line = fine_figures(delays)
    delays = np.asarray(delays, dtype=float)
    coarse_step = _positive("coarse step", coarse_step)

    ratio = int(np.round(coarse_step / (line.range / 31)))
    if not 1 <= ratio <= 31:
        raise MeasureError(f"ratio {ratio} leaves no window inside 32 fine codes")
    return WindowError(ratio, float(np.max(np.abs(delays[ratio:] - delays[:-ratio] - coarse_step))))


class SwapError(NamedTuple):
    worst: float
    ratio_low: int
    ratio_high: int


def swap_error(delays, coarse_step):
    """Worst jump of a swap at either end of the fine range, with each ratio that calibration can find.

    Calibration at code g takes the R whose window delay(g+R) - delay(g) lies nearest the coarse step. A swap
    up from 31 then lands at 31-R, and one down from 0 at R; each moves CLK360 by the window's miss there.
    """
    fine_figures(delays)
    delays = np.asarray(delays, dtype=float)
    coarse_step = _positive("coarse step", coarse_step)
    if delays[-1] - delays[0] < coarse_step:
        raise MeasureError(f"fine range {delays[-1] - delays[0]:.1f} ps is under the coarse step {coarse_step:.1f} ps")

    ratios = set()
    for start in range(31):
        if delays[-1] - delays[start] < coarse_step:
            break
        windows = delays[start + 1:] - delays[start]
        ratios.add(int(np.argmin(np.abs(windows - coarse_step))) + 1)

    def jump(ratio):
        up = coarse_step - (delays[31] - delays[31 - ratio])
        down = delays[ratio] - delays[0] - coarse_step
        return max(abs(up), abs(down))

    worst = max(ratios, key=jump)
    return SwapError(float(jump(worst)), min(ratios), max(ratios))


def cover_margin_pct(band_delays, f_low=F_LOW_MHZ, f_high=F_HIGH_MHZ, f_step=1.0):
    """Worst over frequency of the best band's margin to 1.05T..1.3T, in % of T.

    Delays are in ps and frequencies in MHz.
    """
    delays = _band_delays(band_delays, 1)
    f_low, f_high, f_step = _positive("f_low", f_low), _scalar("f_high", f_high), _positive("f_step", f_step)
    if f_high <= f_low:
        raise MeasureError(f"frequency sweep {f_low} to {f_high} by {f_step} is empty")

    # Where a rising and a falling margin meet the worst can fall between sweep points, so those are added
    sweep = np.linspace(f_low, f_high, int(round((f_high - f_low) / f_step)) + 1)
    meets = (WINDOW_LOW + WINDOW_HIGH) / (delays[:, None] + delays[None, :]) * 1e6
    frequencies = np.union1d(sweep, meets[(meets > f_low) & (meets < f_high)])

    ratios = delays[:, None] * frequencies[None, :] * 1e-6
    margins = 100 * np.minimum(ratios - WINDOW_LOW, WINDOW_HIGH - ratios)
    return float(margins.max(axis=0).min())


def overlap_pct(band_delays):
    """Least overlap of adjacent bands, 100*(1.3*D(b)/(1.05*D(b+1)) - 1), bands sorted by delay."""
    delays = np.sort(_band_delays(band_delays, 2))
    return float(np.min(100 * (WINDOW_HIGH * delays[:-1] / (WINDOW_LOW * delays[1:]) - 1)))


def fine_ratio(fine_range, band_delays, band_spacings, f_low=F_LOW_MHZ, f_high=F_HIGH_MHZ):
    """Fine range over the largest tap spacing of any band that serves f_low to f_high."""
    fine_range = _positive("fine range", fine_range)
    delays = _band_delays(band_delays, 1)
    if len(band_spacings) != delays.size:
        raise MeasureError(f"{delays.size} band delays but {len(band_spacings)} sets of tap spacings")
    f_low, f_high = _positive("f_low", f_low), _scalar("f_high", f_high)
    if f_high <= f_low:
        raise MeasureError(f"frequency range {f_low} to {f_high} is empty")

    period_short, period_long = 1e6 / f_high, 1e6 / f_low
    serving = (delays / WINDOW_HIGH <= period_long) & (delays / WINDOW_LOW >= period_short)
    if not np.any(serving):
        raise MeasureError(f"no band serves {f_low} to {f_high} MHz")
    largest = max(float(_vector("tap spacings", band_spacings[band], 1).max())
                  for band in np.flatnonzero(serving))
    return fine_range / _positive("largest coarse step", largest)


# Edge spacing

def tap_launch_delays(launches, arrivals, clk360, period):
    """Delay from each launch edge to the first CLK360 edge after its tap's arrival.

    That CLK360 edge must come within one period of the arrival, and no other
    CLK360 edge may lie between the first pick and the last, so a dropped or an
    extra edge fails rather than pairing a tap with its neighbour's edge.
    """
    launches = _increasing("launch edges", launches, 2)
    arrivals = _increasing("tap arrivals", arrivals, 2)
    if arrivals.size != launches.size:
        raise MeasureError(f"{launches.size} launch edges but {arrivals.size} tap arrivals")
    if np.any(arrivals < launches):
        raise MeasureError("a tap arrives before its launch edge")
    edges = _increasing("CLK360 edges", clk360, 1)
    period = _positive("period", period)

    picks = np.searchsorted(edges, arrivals, side="right")
    if np.any(picks >= edges.size):
        last = arrivals[np.argmax(picks >= edges.size)]
        raise MeasureError(f"no CLK360 edge after the tap arrival at {last:.6g}")
    late = np.flatnonzero(edges[picks] - arrivals > period)
    if late.size:
        raise MeasureError(f"no CLK360 edge within a period of the tap arrival at {arrivals[late[0]]:.6g}")
    if np.any(np.diff(picks) != 1):
        raise MeasureError(f"CLK360 edges {picks[0]} to {picks[-1]} do not pair one to one with the "
                           f"{launches.size} launches")
    return edges[picks] - launches


class Spacing(NamedTuple):
    spacings: np.ndarray
    mean: float
    dev_max: float
    worst: int


def edge_spacing(delays):
    """Adjacent spacings of the sixteen tap delays and the largest deviation of one from their mean.

    worst is the index of that spacing, which lies between taps worst+1 and worst+2.
    """
    delays = _count("tap delays", delays, 16)
    spacings = np.diff(delays)
    if np.any(spacings <= 0):
        first = int(np.argmax(spacings <= 0))
        raise MeasureError(f"delay does not grow from tap {first + 1} to tap {first + 2}")
    mean = float(np.mean(spacings))
    deviations = np.abs(spacings - mean)
    worst = int(np.argmax(deviations))
    return Spacing(spacings, mean, float(deviations[worst]), worst)


def spacing_deviation(values):
    """Largest |step - mean step| of a sequence, for one part's share of the tap delays."""
    steps = np.diff(_vector("values", values, 3))
    return float(np.max(np.abs(steps - np.mean(steps))))


def high_margin(rises, falls, start, stop):
    """Time from the rise before start to start, or from stop to the fall after, whichever is less.

    The node must be high over the whole span, from a rising crossing before
    start to a falling one after stop with no crossing between.
    """
    rises = _vector("rises", rises, 0)
    falls = _vector("falls", falls, 0)
    start, stop = _scalar("start", start), _scalar("stop", stop)
    if stop < start:
        raise MeasureError(f"span {start} to {stop} runs backwards")
    marks = sorted([(time, 1) for time in rises] + [(time, -1) for time in falls])
    before = [mark for mark in marks if mark[0] < start]
    after = [mark for mark in marks if mark[0] > stop]
    if len(before) + len(after) != len(marks):
        raise MeasureError(f"the node crosses between {start:.6g} and {stop:.6g}")
    if not before or before[-1][1] != 1:
        raise MeasureError(f"the node is not high at {start:.6g}")
    if not after or after[0][1] != -1:
        raise MeasureError(f"the node does not fall after {stop:.6g}")
    return min(start - before[-1][0], after[0][0] - stop)
