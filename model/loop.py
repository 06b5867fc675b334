"""The closed loop: the behavioural logic around the sampled plant, and the runs the benches ask for."""

from dataclasses import dataclass

import numpy as np

from burtap import logiclog, measure

from .controller import Config, Controller
from .plant import Plant

DIVIDE = 4

# a preset through the register block, in logic cycles: tracking from cycle 8
PRESET_CYCLE = 4
ENABLE_CYCLE = 8
LOCK_LIMIT_CYCLES = 4096
# the loop bench's run on transistors: the codes in place from reset, and this many logic cycles
RECOVERY_LOGIC_CYCLES = 80


@dataclass
class Trace:
    """One row per reference cycle, and the logic's codes at each of its edges."""
    period_ps: float
    errors: np.ndarray          # CLK360 less the RX_CLK edge that samples it, ps
    early: np.ndarray
    logic_cycles: np.ndarray    # reference cycle of each logic edge
    band: np.ndarray
    coarse: np.ndarray
    fine: np.ndarray
    lock: np.ndarray
    state: list

    def edge_times(self):
        """Times of the CLK360 edges, with RX_CLK rising at whole periods from zero."""
        cycles = np.arange(self.errors.size)
        return cycles * self.period_ps + self.errors

    def rx_times(self):
        return np.arange(-1, self.errors.size + 1) * self.period_ps

    def logic_times(self):
        return self.logic_cycles * self.period_ps

    def position(self, ratio):
        return self.coarse * ratio + self.fine


class Loop:
    """The logic clocked once every four RX_CLK edges around the plant."""

    def __init__(self, tables, frequency_mhz, config=None, seed=1):
        self.plant = Plant(tables, frequency_mhz, seed)
        self.controller = Controller(config or Config())
        self.decision = False
        self.cycle = 0
        self._rows = []
        self._logic = []

    def run(self, cycles, actions=None):
        """Run a number of reference cycles; actions maps a logic cycle to a call made before that edge."""
        actions = actions or {}
        plant, controller = self.plant, self.controller
        for _ in range(cycles):
            if self.cycle % DIVIDE == 0:
                action = actions.get(controller.cycle)
                if action:
                    action(self)

                # the logic reads the decision registered on the last falling edge of RX_CLK
                controller.clock(self.decision, plant.line_long(plant.band))
                codes = controller.codes
                self._logic.append((self.cycle, codes.band, codes.coarse, codes.fine, controller.lock,
                                    controller.state))
            self.decision = plant.reference_cycle(*controller.outputs)
            self._rows.append((plant.phase_error_ps, self.decision))
            self.cycle += 1
        return self.trace()

    def trace(self):
        rows = np.array(self._rows, dtype=float).reshape(-1, 2)
        logic = self._logic
        return Trace(self.plant.period_ps, rows[:, 0], rows[:, 1].astype(bool),
                     np.array([row[0] for row in logic]), np.array([row[1] for row in logic]),
                     np.array([row[2] for row in logic]), np.array([row[3] for row in logic]),
                     np.array([row[4] for row in logic], dtype=bool), [row[5] for row in logic])


# Start-up

@dataclass
class StartUp:
    frequency_mhz: float
    lock_cycles: int           # reference cycles from the start command to lock
    locktime_register: int     # LOCKTIME as the logic counts it, in reference cycles
    band: int
    coarse: int
    fine: int
    ratio: int
    calibration: str           # "relock" or "cal_fail"
    cal_fail: bool
    reselections: int
    trace: Trace


def initial_codes(plant, error_t):
    """Codes whose phase error lies nearest error_t periods, for the analog registers before reset."""
    wanted = error_t * plant.period_ps
    best = None
    for band in range(8):
        for coarse in range(16):
            for fine in (0, 16, 31):
                miss = abs(plant.error_ps(band, coarse, fine) - wanted)
                if best is None or miss < best[0]:
                    best = (miss, band, coarse, fine)
    return best[1:]


def lock_from_reset(tables, frequency_mhz, error_t=0.4, config=None, seed=1, limit=LOCK_LIMIT_CYCLES):
    """Start command at the first logic edge after reset, run until lock or the limit."""
    loop = Loop(tables, frequency_mhz, config, seed)
    loop.plant.preset(*initial_codes(loop.plant, error_t))
    loop.controller.start()
    while loop.cycle < limit:
        loop.run(DIVIDE * 16)
        if loop.controller.sequencer.lock_cycles_valid:
            break
    trace = loop.trace()
    sequencer, codes = loop.controller.sequencer, loop.controller.codes
    if not sequencer.lock_cycles_valid:
        raise measure.MeasureError(f"no lock within {limit} reference cycles at {frequency_mhz:g} MHz "
                                   f"(state {loop.controller.state})")
    locked = np.flatnonzero(trace.lock)
    lock_cycles = int(trace.logic_cycles[locked[0]])
    calibrations = sequencer.calibrations
    if not calibrations:
        raise measure.MeasureError(f"lock at {frequency_mhz:g} MHz without a calibration")
    return StartUp(frequency_mhz, lock_cycles, DIVIDE * sequencer.lock_cycles, codes.band, codes.coarse,
                   codes.fine, codes.ratio, calibrations[-1][0], sequencer.cal_fail, codes.reselections, trace)


# Tracking from a preset

def preset_run(tables, frequency_mhz, band, coarse, fine, ratio, logic_cycles, step=None, config=None, seed=1):
    """The loop bench's schedule: preset at logic cycle 4, tracking from 8, and an optional forced step.

    step is (logic cycle, amount, "up" or "down").
    """
    loop = Loop(tables, frequency_mhz, config, seed)
    actions = {PRESET_CYCLE: lambda run: run.controller.preset(band, coarse, fine, ratio),
               ENABLE_CYCLE: lambda run: setattr(run.controller, "enable", True)}
    if step:
        cycle, amount, direction = step
        if direction not in ("up", "down"):
            raise ValueError(f"direction must be up or down, got {direction!r}")
        actions[cycle] = lambda run: run.controller.force_step(amount, direction == "down")
    return loop.run(DIVIDE * logic_cycles, actions)


def landed(trace, ratio, band, coarse, fine):
    """Time just after the logic first shows the preset codes."""
    position = trace.position(ratio)
    times = trace.logic_times()
    found = np.flatnonzero((times >= PRESET_CYCLE * DIVIDE * trace.period_ps) & (trace.band == band)
                           & (position == coarse * ratio + fine))
    if found.size == 0:
        raise measure.MeasureError(f"the preset ({band}, {coarse}, {fine}) never reached the logic's codes")
    return float(times[found[0]]) + 1.0


def static_phase_error(trace, ratio, after_ps, stop_ps=None, minimum_cycles=64):
    """Mean phase error over whole dither periods from the first reversal after after_ps."""
    times, position = trace.logic_times(), trace.position(ratio)
    start = logiclog.dither_start(times, position, after_ps)
    edges = trace.edge_times()
    keep = edges < stop_ps if stop_ps is not None else np.ones(edges.size, dtype=bool)
    return measure.static_phase_error(edges[keep], trace.rx_times(), times, position, trace.period_ps, start,
                                      minimum_cycles)


def track(tables, frequency_mhz, band, coarse, fine, ratio, logic_cycles=160, config=None, seed=1):
    """Static phase error and dither of the loop preset to (band, coarse, fine)."""
    trace = preset_run(tables, frequency_mhz, band, coarse, fine, ratio, logic_cycles, config=config, seed=seed)
    return static_phase_error(trace, ratio, landed(trace, ratio, band, coarse, fine))


def preset_in_place(tables, frequency_mhz, band, coarse, fine, ratio, logic_cycles=RECOVERY_LOGIC_CYCLES,
                    config=None, seed=1):
    """The loop bench's run: (band, coarse, fine) in the analog part and in the logic's codes from reset, the
    loop enabled, and the preset command taken as soon as the apply handshake is ready, from which the loop
    tracks. Returns the trace and the logic cycle that took the preset."""
    loop = Loop(tables, frequency_mhz, config, seed)
    loop.plant.preset(band, coarse, fine)
    codes = loop.controller.codes
    codes.band, codes.coarse, codes.fine = band, coarse, fine
    loop.controller.enable = True
    loop.controller.preset(band, coarse, fine, ratio)
    taken = None
    for cycle in range(logic_cycles):
        loop.run(DIVIDE)
        if loop.controller.last.preset:
            taken = cycle
    if taken is None:
        raise measure.MeasureError("the model never took the preset")
    return loop.trace(), taken


def recovery(clk360, rx_clk, code_times, codes, period, taken_ps, fine_step, minimum_cycles=64):
    """Recovery from a preset off the lock, and the static phase error of the dither that follows.

    The loop tracks from the logic edge at taken_ps. Each CLK360 edge counts at the RX_CLK edge it is
    paired with, the first after that logic edge being cycle 1, so that the model and the transistors count
    alike. The locked phase is the mean over whole dither periods from the end of the approach, or from the
    end of the recovery where that comes later. Returns (cycles, StaticPhase).
    """
    clk360 = np.asarray(clk360, dtype=float)
    errors = measure.phase_errors(clk360, rx_clk, period)
    paired = clk360 - errors
    start = logiclog.dither_start(code_times, codes, taken_ps)
    phase = measure.static_phase_error(clk360, rx_clk, code_times, codes, period, start, minimum_cycles)
    cycles = measure.recovery_cycles(paired, errors, taken_ps, phase.mean, fine_step)
    settled = float(paired[paired > taken_ps][cycles - 1])
    if settled > start:
        phase = measure.static_phase_error(clk360, rx_clk, code_times, codes, period, settled, minimum_cycles)
        cycles = measure.recovery_cycles(paired, errors, taken_ps, phase.mean, fine_step)
    return cycles, phase


def recovery_cycles(tables, frequency_mhz, band, coarse, fine, ratio, logic_cycles=RECOVERY_LOGIC_CYCLES,
                    config=None, seed=1):
    """Reference cycles to recover from the preset (band, coarse, fine) off the lock, as the loop bench
    counts them on transistors. Returns (cycles, StaticPhase, trace, time of the logic edge that took the
    preset)."""
    trace, taken = preset_in_place(tables, frequency_mhz, band, coarse, fine, ratio, logic_cycles, config, seed)
    # The model's logic edge falls on its RX_CLK edge, where the transistors' comes the divider's delay
    # later, so the edge is placed a quarter period on.
    taken_ps = float(trace.logic_times()[taken]) + trace.period_ps / 4
    cycles, phase = recovery(trace.edge_times(), trace.rx_times(), trace.logic_times(), trace.position(ratio),
                             trace.period_ps, taken_ps, tables.mean_fine_step_ps())
    return cycles, phase, trace, taken_ps


# Static phase error over the lock's place within a fine step

class UnmeasuredCode(ValueError):
    """A lock visited a fine code that the tables leave out."""


@dataclass
class FineTables:
    """What a tracking loop away from the swap sees: the fine delays and the detector."""
    fine_ps: list
    detector_offset_ps: float
    metastable_ps: float
    latency_cycles: int


class FinePlant(Plant):
    """The plant about one lock code: CLK360 sits place_ps early at code lock_code, and only the fine
    code moves it. The taps and the fixed path then set nothing but the place."""

    def __init__(self, tables, frequency_mhz, lock_code, place_ps, seed=1):
        super().__init__(tables, frequency_mhz, seed)
        self.reference_ps = self.period_ps - tables.fine_ps[lock_code] - place_ps

    def path_ps(self, band, coarse, fine):
        if not 0 <= fine < len(self.tables.fine_ps):
            raise ValueError(f"fine code {fine} out of range")
        # a mismatch sample leaves the codes that no place visits unmeasured
        if not np.isfinite(self.tables.fine_ps[fine]):
            raise UnmeasuredCode(f"fine code {fine} was not measured")
        return self.reference_ps + self.tables.fine_ps[fine]

    def line_long(self, band):
        return True


PLACE_CODES = range(4, 28)
PLACES = 4
LATENCIES = range(2, 9)
PLACE_LOGIC_CYCLES = 120


def placed_error(trace, code, last_cycles=64):
    """Static phase error of one placed run. A detector offset of many fine steps can leave the loop pinned
    at an end of the fine range, or still walking toward its lock when the run ends, or just turned there,
    with no whole dither period to average. The error is then the mean over the last last_cycles, the error
    that run ends with, and no settled figure. A run that turns more than once there dithers, and one too
    short to average fails."""
    try:
        return static_phase_error(trace, 1, landed(trace, 1, 0, 8, code)).mean
    except measure.MeasureError:
        moves = np.diff(trace.fine[-last_cycles // DIVIDE:])
        moves = moves[moves != 0]
        if np.count_nonzero(np.diff(np.sign(moves))) > 1:
            raise
        return float(np.mean(trace.errors[-last_cycles:]))


def placed_static_error(fine_ps, offset_ps, metastable_ps, frequency_mhz, latencies=LATENCIES,
                        codes=PLACE_CODES, places=PLACES, config=None, seed=1):
    """Signed static phase error of largest size over every place of the lock within a fine step.

    The lock is placed at each of `places` points across the step above every code in `codes`, and the loop
    tracks there with each loop latency in `latencies`. The error is the mean over whole dither periods,
    as the loop bench takes it. Returns (error, code, place, latency) of the worst.
    """
    worst = None
    for latency in latencies:
        tables = FineTables(list(fine_ps), offset_ps, metastable_ps, latency)
        for code in codes:
            step = fine_ps[code + 1] - fine_ps[code]
            for index in range(places):
                place = step * index / places
                loop = Loop(tables, frequency_mhz, config, seed)
                loop.plant = FinePlant(tables, frequency_mhz, code, place, seed)
                actions = {PRESET_CYCLE: lambda run, code=code: run.controller.preset(0, 8, code, 0),
                           ENABLE_CYCLE: lambda run: setattr(run.controller, "enable", True)}
                trace = loop.run(DIVIDE * PLACE_LOGIC_CYCLES, actions)
                error = placed_error(trace, code)
                if worst is None or abs(error) > abs(worst[0]):
                    worst = (error, code, place, latency)
    return worst
