"""Short block runs that give the model's tables at the bench's corner."""

import numpy as np

from burtap import measure
from benches import bandchk, core

from .tables import BANDS, CODES, TAPS, Tables

CELLS = ["rx", "dstage", "tapbuf", "bandchk", "mux16", "retime", "fine", "dac", "bbpd", "div4", "mon_xor"]
FREQUENCY_MHZ = core.FREQUENCY_MHZ
# a band's wavefront must reach TAP16 before the next band is set: band 6 takes 3.6T at ss
BAND_HOLD_CYCLES = 4
LINE_WARMUP_CYCLES = 3
RX_WARMUP_CYCLES = 6
# The fine cell's input rises this long after EXT_CLK, so that CLK360 meets RX_CLK near code 16
START_PS = 1850.0
MAX_STEP_PS = 10
HOLD_CODE = 16
THRESHOLD_STEPS = 3
THRESHOLD_LOW = 1.03
THRESHOLD_HIGH = 1.11
# The code changes this share of a period after the fine cell's input rises, once its edge is out
CODE_CHANGE_T = 0.55
CYCLES_PER_CODE = 2

# Skew ramps of CLK360 against RX_CLK at the detector, ps
RAMP_WIDE_PS = 120.0
RAMP_WIDE_STEP_PS = 8.0
RAMP_DENSE_STEP_PS = 0.5
MISFIT_SHARE = 0.1
METASTABLE_SEARCH_PS = 4.0
SOURCE_OHMS = 200
SOURCE_EDGE_PS = 50.0

LATENCY_STEP_CODES = 8
LATENCY_TOGGLE_CYCLE = 9
LATENCY_CYCLES = 22
LOCK_WINDOW_T = 0.1


def _crossings(time, values, vdd, direction="rise"):
    return measure.crossings(time, values, vdd / 2, direction, 0.02 * vdd)


def _first_after(edges, time, what):
    later = edges[edges > time]
    if later.size == 0:
        raise measure.MeasureError(f"no {what} edge after {time:.0f} ps")
    return float(later[0])


# Line taps

def tap_times(time, waves, vdd, launch):
    """RX_CLK rising to each tap for the wavefront launched at the first RX_CLK edge after launch."""
    edge = _first_after(_crossings(time, waves["rx_clk"], vdd), launch, "RX_CLK")
    times, last = [], edge
    for k in range(1, TAPS + 1):
        last = _first_after(_crossings(time, waves[f"tap{k}"], vdd), last, f"TAP{k}")
        times.append(last - edge)
    return np.array(times)


def measure_taps(setting, frequency_mhz=FREQUENCY_MHZ):
    """Every band's taps at fine code 0, on the line with its tap buffers and the band check, bands upward."""
    period = core.period_ps(frequency_mhz)
    hold = BAND_HOLD_CYCLES * period
    start = LINE_WARMUP_CYCLES * period
    schedule = [(0, 0)] + [(start + band * hold, band) for band in range(1, BANDS)]
    stop = start + BANDS * hold + 1.5 * period
    setting.run(bandchk.deck(setting, period, schedule, stop), "model_taps")
    names = ["rx_clk"] + [f"tap{k}" for k in range(1, TAPS + 1)] + ["line_long"]
    time, waves = measure.load_wrdata(setting.folder / "waves.txt", names)
    (setting.folder / "waves.txt").rename(setting.folder / "model_taps.txt")

    taps, long = [], []
    rx = _crossings(time, waves["rx_clk"], setting.vdd)
    for band in range(BANDS):
        changed = start + band * hold
        taps.append(tap_times(time, waves, setting.vdd, changed + 0.5 * period))
        long.append(bandchk.line_long(time, waves["line_long"], setting.vdd, changed + hold, period))
        arrival = _first_after(rx, changed + 0.5 * period, "RX_CLK") + taps[-1][-1]
        if arrival > (changed + hold if band < BANDS - 1 else stop - period / 2):
            raise measure.MeasureError(f"band {band} reaches TAP16 at {arrival:.0f} ps, after the next band is set")
    return np.array(taps), np.array(long)


# Band check

def measure_threshold(setting, band_delays):
    """D/T at which LINE_LONG turns true, by bisection on the period, each step entered from the band below."""
    process = setting.corner.process
    band = bandchk.BAND.get(process, 3)
    delay = float(band_delays[band])
    low, high = THRESHOLD_LOW, THRESHOLD_HIGH
    seen = []
    for step in range(THRESHOLD_STEPS):
        ratio = (low + high) / 2
        measured, long = bandchk.sample(setting, band, delay / ratio, f"model_threshold{step}")
        actual = measured * ratio / delay
        seen.append(long)
        if long:
            high = actual
        else:
            low = actual
    if all(seen) or not any(seen):
        raise measure.MeasureError(f"LINE_LONG read {seen[0]} at every step from {THRESHOLD_LOW}T to "
                                   f"{THRESHOLD_HIGH}T on band {band}")
    return (low + high) / 2, band


# Fine cell and detector

def _edges_pwl(rising, period):
    points = ["0 0"]
    for edge in rising:
        fall = edge + period / 2
        points += [f"{edge:.3f}p 0", f"{edge + SOURCE_EDGE_PS:.3f}p {{vdd}}",
                   f"{fall:.3f}p {{vdd}}", f"{fall + SOURCE_EDGE_PS:.3f}p 0"]
    return f"pwl({' '.join(points)})"


def _run_wrdata(setting, text, name, nodes):
    setting.run(text, name)
    time, waves = measure.load_wrdata(setting.folder / "bench.txt", [f"v({node})" for node in nodes])
    (setting.folder / "bench.txt").rename(setting.folder / f"{name}.txt")
    return time, {node: waves[f"v({node})"] for node in nodes}


def detector_deck(setting, frequency_mhz, rising, codes, stop):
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
             f".tran 2p {stop:.0f}p 0 {MAX_STEP_PS}p",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata bench.txt v(rx_clk) v(muxout) v(clk360) v(early)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _skews_and_decisions(time, waves, vdd, period, rising):
    """For each source edge: CLK360 less the RX_CLK edge nearest it, and EARLY as registered for that edge."""
    rx = _crossings(time, waves["rx_clk"], vdd)
    out = _crossings(time, waves["clk360"], vdd)
    skews, decisions = [], []
    for source in rising:
        edge = _first_after(out, source, "CLK360")
        nearest = rx[np.argmin(np.abs(rx - edge))]
        skews.append(edge - nearest)
        read = np.searchsorted(time, nearest + 0.9 * period)
        if read >= time.size:
            raise measure.MeasureError(f"the run ends before EARLY is read for the edge at {nearest:.0f} ps")
        level = waves["early"][read] / vdd
        if 0.1 < level < 0.9:
            raise measure.MeasureError(f"EARLY sits at {level:.2f} of the supply at {time[read]:.0f} ps")
        decisions.append(level > 0.5)
    return np.array(skews), np.array(decisions)


def measure_fine(setting, frequency_mhz=FREQUENCY_MHZ, cycles_per_code=CYCLES_PER_CODE):
    """Fine delay at all 32 codes over code 0, read on the last edge of each code, and the code-0 delay.

    The skew of CLK360 against RX_CLK sweeps with the code, so every cycle's decision of the detector is
    returned as well, with the skew at code 16 that the offset's dense ramp starts from.
    """
    period = core.period_ps(frequency_mhz)
    cycles = RX_WARMUP_CYCLES + CODES * cycles_per_code
    rising = [START_PS + cycle * period for cycle in range(cycles)]
    read = [RX_WARMUP_CYCLES + (code + 1) * cycles_per_code - 1 for code in range(CODES)]
    codes = [(0, 0)] + [(rising[read[code - 1]] + CODE_CHANGE_T * period, code) for code in range(1, CODES)]
    text = detector_deck(setting, frequency_mhz, rising, codes, rising[-1] + 2 * period)
    time, waves = _run_wrdata(setting, text, "model_fine", ["rx_clk", "muxout", "clk360", "early"])
    mux = _crossings(time, waves["muxout"], setting.vdd)
    out = _crossings(time, waves["clk360"], setting.vdd)
    delays = []
    for cycle in read:
        edge = _first_after(mux, rising[cycle], "MUXOUT")
        delays.append(_first_after(out, edge, "CLK360") - edge)
    delays = np.array(delays)
    skews, decisions = _skews_and_decisions(time, waves, setting.vdd, period, rising[RX_WARMUP_CYCLES:])
    held = skews[read[HOLD_CODE] - RX_WARMUP_CYCLES]
    return delays - delays[0], float(delays[0]), (skews, decisions, held)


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


def _ramp(setting, name, shifts, frequency_mhz):
    """CLK360 skews stepped cycle by cycle at fine code 16 after the warm-up; returns the skews and EARLY."""
    period = core.period_ps(frequency_mhz)
    # the warm-up already sits at the first skew, since a jump upsets the first decision after it
    shifts = np.concatenate([np.full(RX_WARMUP_CYCLES, shifts[0]), shifts])
    rising = [START_PS + cycle * period + shift for cycle, shift in enumerate(shifts)]
    text = detector_deck(setting, frequency_mhz, rising, [(0, HOLD_CODE)], rising[-1] + 2 * period)
    time, waves = _run_wrdata(setting, text, name, ["rx_clk", "muxout", "clk360", "early"])
    return _skews_and_decisions(time, waves, setting.vdd, period, rising[RX_WARMUP_CYCLES:])


def measure_offset(setting, sweep, frequency_mhz=FREQUENCY_MHZ):
    """Detector offset: the fine sweep's decisions place the turn, and a dense ramp at code 16 across it
    measures it. Where the sweep holds no turn, a wide ramp finds it first."""
    skews, decisions, held = sweep
    try:
        offset, _, bracket = offset_from(skews, decisions)
    except measure.MeasureError:
        shifts = np.arange(-RAMP_WIDE_PS, RAMP_WIDE_PS + 0.1, RAMP_WIDE_STEP_PS)
        skews, decisions = _ramp(setting, "model_offset_wide", shifts, frequency_mhz)
        offset, _, bracket = offset_from(skews, decisions)
    wanted = offset + np.arange(-bracket / 2 - RAMP_DENSE_STEP_PS, bracket / 2 + 1.01 * RAMP_DENSE_STEP_PS,
                                RAMP_DENSE_STEP_PS)
    dense, dense_decisions = _ramp(setting, "model_offset_dense", wanted - held, frequency_mhz)
    offset, metastable, bracket = offset_from(dense, dense_decisions)
    if bracket > 2 * RAMP_DENSE_STEP_PS or metastable > METASTABLE_SEARCH_PS:
        raise measure.MeasureError(f"the dense ramp left a gap of {bracket:.2f} ps at the turn of EARLY")
    return offset, metastable


# Fixed path and latency on the whole analog part

def core_deck(setting, frequency_mhz, band, coarse, first_fine, second_fine, stop):
    """burtap_core with its codes from kit buffers and APPLY_REQ from a kit flip-flop on CLK_LOGIC.

    The flip-flop is reset for the first cycle and toggles APPLY_REQ at the first CLK_LOGIC edge after
    cycle 1, which loads the first codes, and again at the first after LATENCY_TOGGLE_CYCLE, two logic
    cycles later, which loads the second fine code.
    """
    period = core.period_ps(frequency_mhz)
    toggle = LATENCY_TOGGLE_CYCLE * period
    select = core.gray(coarse)
    lines = [f"* burtap latency from APPLY_REQ to CLK360 at {frequency_mhz:g} MHz",
             setting.includes(["dline", "path", "burtap_core"]), ".option method=trap klu",
             core.supply(), core.reference(frequency_mhz),
             "xcore ext_clk rx_clk clk360 early clk_logic line_long b0 b1 b2 fn0 fn1 fn2 fn3 fn4 sn0 sn1 sn2 sn3 "
             "apply_req mon_en mon_pulse vdd 0 burtap_core",
             core.bit_pwl("mon_en", "mon_en", [(0, 0)]),
             core.code_bits("b", [(0, band)], 3),
             core.code_bits("sn", [(0, select)], 4),
             core.code_bits("fn", [(0, first_fine), (toggle - period, second_fine)], 5),
             core.bit_pwl("apply_d", "apply_d", [(0, 0), (period, 1), (toggle, 0)]),
             core.bit_pwl("apply_reset", "apply_reset", [(0, 0), (0.8 * period, 1)]),
             "xapply apply_req clk_logic apply_d apply_reset vdd 0 sg13g2_dfrbpq_1",
             "xwire_apply apply_req 0 cparasitic c=10f",
             f".tran 2p {stop:.0f}p 0 20p",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata core.txt v(rx_clk) v(clk360) v(clk_logic) v(apply_req)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_latency(setting, taps, fine, band, coarse, first_fine, frequency_mhz=FREQUENCY_MHZ):
    """Latency in reference cycles and the fixed path, from one fine step of 8 codes near lock."""
    period = core.period_ps(frequency_mhz)
    second_fine = first_fine + LATENCY_STEP_CODES
    stop = LATENCY_CYCLES * period
    text = core_deck(setting, frequency_mhz, band, coarse, first_fine, second_fine, stop)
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
    if toggles.size != 2 or toggles[-1] < LATENCY_TOGGLE_CYCLE * period:
        raise measure.MeasureError(f"APPLY_REQ toggled {toggles.size} times, last at {toggles[-1]:.0f} ps")
    clock = logic[logic < toggles[-1]]
    if clock.size == 0:
        raise measure.MeasureError("no CLK_LOGIC edge before the second toggle")
    launched_by = int(np.searchsorted(rx, clock[-1])) - 1

    # each CLK360 edge against the RX_CLK edge nearest it, which samples it in lock
    nearest = np.array([int(np.argmin(np.abs(rx - edge))) for edge in out])
    paths = out - rx[nearest] + period
    jump = fine[second_fine] - fine[first_fine]
    changed = np.flatnonzero((nearest > launched_by) & (paths - paths[nearest > launched_by][0] > jump / 2))
    if changed.size == 0:
        raise measure.MeasureError(f"no CLK360 edge moved by the {jump:.0f} ps of the fine step")
    first = changed[0]
    latency = int(nearest[first] - launched_by)
    settled = paths[first + 1:first + 4]
    if settled.size < 2:
        raise measure.MeasureError("the run ends before the new codes have settled")
    fixed = float(np.mean(settled)) - taps[band][coarse] - fine[second_fine]
    return latency, fixed, float(np.mean(settled)) - period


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

def characterize_detector(setting, frequency_mhz=FREQUENCY_MHZ):
    """What moves the static phase error: the fine delays and the detector's offset and window."""
    fine, fine_code0, sweep = measure_fine(setting, frequency_mhz)
    offset, metastable = measure_offset(setting, sweep, frequency_mhz)
    return fine, fine_code0, offset, metastable


def characterize(setting, frequency_mhz=FREQUENCY_MHZ, threshold=True):
    """Measure every table at the setting's corner; returns (Tables, notes).

    Without threshold the band check is left out, which tracking and recovery runs do not need.
    """
    period = core.period_ps(frequency_mhz)
    taps, long = measure_taps(setting, frequency_mhz)
    fine, fine_code0, offset, metastable = characterize_detector(setting, frequency_mhz)

    # first guess: the fine cell and about 1.3 coarse steps for the tap buffer and the multiplexer
    fixed = fine_code0 + 1.3 * float(np.mean(np.diff(taps, axis=1)))
    for attempt in range(2):
        band, coarse, code = lock_codes(taps, fixed, fine, period)
        latency, fixed, error = measure_latency(setting, taps, fine, band, coarse, code, frequency_mhz)
        if abs(error) < LOCK_WINDOW_T * period:
            break
    else:
        raise measure.MeasureError(f"the latency run sat {error:.0f} ps from lock twice")

    if threshold:
        delays = TAPS / (TAPS - 1) * (taps[:, -1] - taps[:, 0])
        threshold, threshold_band = measure_threshold(setting, delays)
        check = f"band check threshold bisected on band {threshold_band}"
    else:
        threshold, check = None, "no band check threshold"
    source = (f"{setting.corner.name} corner, schematic, {frequency_mhz:g} MHz: taps from the line with its "
              f"tap buffers and band check, {check}, fine delays "
              f"from the fine cell and DAC, detector offset from skew ramps at the detector, fixed path and "
              f"latency from burtap_core")
    notes = {"line_long_at_frequency": long.astype(int).tolist(), "fine_code0_ps": fine_code0,
             "latency_codes": (band, coarse, code), "latency_error_ps": error}
    tables = Tables(setting.corner.name, taps.tolist(), fixed, fine.tolist(), threshold, offset, metastable,
                    latency, source, frequency_mhz)
    return tables, notes
