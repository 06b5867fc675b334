"""Behavioural loop logic, one CLK_LOGIC edge at a time, register for register as in rtl/."""

from dataclasses import dataclass

FINE_TOP = 31
COARSE_TOP = 15
BAND_TOP = 7


@dataclass
class Config:
    """CONFIG register defaults and the RTL's parameters."""
    track_threshold: int = 6
    lock_reversals: int = 2
    lol_run: int = 16
    ratio_default: int = 12
    search_low: int = 6
    search_high: int = 11
    recovery_run: int = 24
    round_trip: int = 4
    gap: int = 2
    start_wait: int = 4
    band_wait: int = 4
    probe_wait: int = 4
    settle_wait: int = 8


class DecisionFilter:
    """burtap_filter: up/down count against the threshold, recovery mode after a long run."""

    def __init__(self, config):
        self.config = config
        self.count = 0
        self.request = False
        self.step_up = False
        self.run = 0
        self.blank = 0
        self.last_early = False

    def outputs(self, active):
        return self.request and active, self.step_up

    def clock(self, active, clear, early, step_taken):
        config = self.config
        if not active or clear:
            self.count, self.run, self.last_early, self.request, self.blank = 0, 0, False, False, 0
            return
        same_sign = early == self.last_early
        recovery = self.run == config.recovery_run
        limit = 1 if (recovery and same_sign) or config.track_threshold == 0 else config.track_threshold
        count_next = self.count + (1 if early else -1)
        decide = (not self.request or step_taken) and self.blank == 0

        if step_taken:
            self.request = False
        if self.blank:
            self.blank -= 1
        if decide:
            self.last_early = early
            if not same_sign:
                self.run = 1
            elif not recovery:
                self.run += 1
            if count_next >= limit or count_next <= -limit:
                self.count = 0
                self.request = True
                self.step_up = count_next >= limit
                if recovery and same_sign:
                    self.blank = config.round_trip - 1
            else:
                self.count = count_next


class Apply:
    """burtap_apply: next codes change with a toggle of APPLY_REQ, then GAP cycles of rest."""

    def __init__(self, config):
        self.config = config
        self.boot = True
        self.wait = 0
        self.fine_next = 0
        self.select_next = 0
        self.apply_req = 0

    @property
    def ready(self):
        return not self.boot and self.wait == 0

    def clock(self, load, coarse_load, fine_load):
        if self.boot or load:
            self.boot = False
            self.wait = self.config.gap - 1
            self.fine_next = fine_load
            self.select_next = coarse_load ^ (coarse_load >> 1)
            self.apply_req ^= 1
        elif self.wait:
            self.wait -= 1


class LockDetector:
    """burtap_lock: direction reversals of successive fine steps."""

    def __init__(self, config):
        self.config = config
        self.have_last = False
        self.last_up = False
        self.reversals = 0
        self.lock = False

    def clock(self, active, clear, move, move_up):
        if not active or clear:
            self.have_last, self.reversals, self.lock = False, 0, False
            return
        if move:
            if self.have_last and move_up != self.last_up:
                self.reversals = min(self.reversals + 1, 15)
            elif self.have_last:
                self.reversals = 0
            self.have_last, self.last_up = True, move_up
        self.lock = self.reversals >= self.config.lock_reversals


class Codes:
    """burtap_codes: the codes, the ratio, steps with the swap, and the commands in priority order."""

    def __init__(self, config):
        self.config = config
        self.band = self.coarse = self.fine = 0
        self.ratio = 0
        self.ratio_valid = False
        self.pinned = False
        self.reselect_refused = False
        self.reselections = 0
        self.preset_pending = None
        self.force_pending = None
        self.reselect_pending = False

    def step_target(self, up):
        """(coarse, fine, pins) for one filter step, swapping at the ends."""
        if up:
            if self.fine != FINE_TOP:
                return self.coarse, self.fine + 1, False
            if self.ratio_valid and self.coarse != COARSE_TOP:
                return self.coarse + 1, FINE_TOP - self.ratio, False
        else:
            if self.fine != 0:
                return self.coarse, self.fine - 1, False
            if self.ratio_valid and self.coarse != 0:
                return self.coarse - 1, self.ratio, False
        return self.coarse, self.fine, True

    def reselect_target(self, from_sequencer):
        can_up = self.ratio_valid and self.coarse != COARSE_TOP and self.fine >= self.ratio
        can_down = self.ratio_valid and self.coarse != 0 and self.fine + self.ratio <= FINE_TOP
        if from_sequencer:
            up, down = can_up, False
        else:
            up = can_up and (not can_down or self.fine >= 16)
            down = can_down and not up
        if up:
            return self.coarse + 1, self.fine - self.ratio
        if down:
            return self.coarse - 1, self.fine + self.ratio
        return None

    def decide(self, ready, hold, step_request, step_up, seq):
        """Combinational part: which command acts this cycle and the codes it loads."""
        busy = seq.load or seq.reselect
        preset = ready and self.preset_pending is not None
        seq_load = ready and not preset and seq.load
        seq_reselect = ready and not preset and not seq.load and seq.reselect
        force = ready and not preset and not busy and not hold and self.force_pending is not None
        reselect = ready and not preset and not busy and not hold and self.force_pending is None \
            and self.reselect_pending
        step = ready and not preset and not busy and self.force_pending is None and not self.reselect_pending \
            and step_request

        act = Action()
        act.band, act.coarse, act.fine = self.band, self.coarse, self.fine
        act.drop_force = hold and self.force_pending is not None and self.preset_pending is None
        act.drop_reselect = hold and self.reselect_pending and self.preset_pending is None
        if preset:
            act.band, act.coarse, act.fine = self.preset_pending[:3]
            act.preset = True
        elif seq_load:
            act.band, act.coarse, act.fine = seq.band, seq.coarse, seq.fine
        elif force:
            amount, down = self.force_pending
            act.fine = max(self.fine - amount, 0) if down else min(self.fine + amount, FINE_TOP)
            act.force = True
            act.move = amount != 0
            act.move_up = not down
        elif reselect or seq_reselect:
            target = self.reselect_target(seq_reselect)
            act.reselect_done = target is not None
            act.reselect_failed = target is None
            if target:
                act.coarse, act.fine = target
        elif step:
            act.coarse, act.fine, act.pin = self.step_target(step_up)
            act.move, act.move_up = True, step_up
            act.swap = act.coarse != self.coarse
            act.step = True
        act.seq_taken = seq_load or seq_reselect
        act.reselect = reselect
        act.load = preset or seq_load or (act.band, act.coarse, act.fine) != (self.band, self.coarse, self.fine)
        return act

    def clock(self, act, seq_ratio_write, seq_ratio, clear_status):
        if act.preset:
            ratio = self.preset_pending[3]
            self.ratio, self.ratio_valid = ratio, ratio != 0
            self.preset_pending = None
        elif seq_ratio_write:
            self.ratio, self.ratio_valid = seq_ratio, seq_ratio != 0
        if act.force or act.drop_force:
            self.force_pending = None
        if act.reselect or act.drop_reselect:
            self.reselect_pending = False
        self.band, self.coarse, self.fine = act.band, act.coarse, act.fine

        if act.pin:
            self.pinned = True
        elif act.load:
            self.pinned = False
        if clear_status:
            self.reselect_refused, self.reselections = False, 0
        elif act.reselect_failed or act.drop_reselect:
            self.reselect_refused = True
        elif act.reselect_done:
            self.reselect_refused = False
        if act.reselect_done and not clear_status:
            self.reselections = min(self.reselections + 1, 15)


class Action:
    """What the code controller does in one cycle."""
    preset = force = step = reselect = False
    move = move_up = swap = pin = False
    reselect_done = reselect_failed = drop_force = drop_reselect = False
    seq_taken = load = False
    band = coarse = fine = 0


class SequencerOutputs:
    load = reselect = False
    band = coarse = fine = 0


IDLE, TRACK, START, BAND, COARSE, FINE, CALIBRATE, RESELECT, SETTLE = range(9)
STATE_NAMES = ["idle", "track", "start", "band", "coarse", "fine", "calibrate", "reselect", "settle"]


class Sequencer:
    """burtap_seq without the monitor and BIST: start-up, calibration, tracking and loss of lock."""

    def __init__(self, config):
        self.config = config
        self.state = IDLE
        self.load_request = False
        self.target = (0, 0, 0)
        self.reselect_request = False
        self.timer = 0
        self.first_early = False
        self.relock = False
        self.search_low = self.search_high = 0
        self.coarse_found = self.fine_found = 0
        self.acquired = 0
        self.bit_index = 0
        self.run = 0
        self.last_up = False
        self.have_last = False
        self.refine_pending = False
        self.refine_up = False
        self.lock_before = False
        self.timing_lock = False
        self.cal_fail = False
        self.lol = False
        self.ratio_write = False
        self.ratio = 0
        self.lock_cycles = 0
        self.lock_cycles_valid = False
        # calibration record for the model's report
        self.calibrations = []

    @property
    def tracking(self):
        return self.state == TRACK

    @property
    def hold_commands(self):
        return self.state not in (IDLE, TRACK)

    def _waiting(self):
        return self.load_request or self.reselect_request

    def _band_read(self):
        return self.state == BAND and not self._waiting() and self.timer >= self.config.band_wait - 1

    def outputs(self, band, line_long):
        out = SequencerOutputs()
        out.load = self.load_request
        out.band, out.coarse, out.fine = self.target
        if self._band_read():
            out.load = True
            if line_long or band == BAND_TOP:
                out.band, out.coarse = band, (self.config.search_low + self.config.search_high) // 2
            else:
                out.band, out.coarse = band + 1, self.config.search_low
            out.fine = 0
        out.reselect = self.reselect_request
        return out

    def _request(self, band, coarse, fine):
        self.load_request = True
        self.target = (band, coarse, fine)

    def clock(self, enable, start, early, line_long, codes, act, lock):
        config = self.config
        waiting = self._waiting()
        load_request, reselect_request = self.load_request, self.reselect_request
        timer = self.timer
        first_decision = not waiting and timer == config.probe_wait - 1
        second_decision = not waiting and timer == config.probe_wait
        probe_early = self.first_early and early
        band_read = self._band_read()
        band_done = line_long or codes.band == BAND_TOP
        band = codes.band

        # coarse search step
        probe = (self.search_low + self.search_high) >> 1
        next_low = probe if probe_early else self.search_low
        next_high = self.search_high if probe_early else probe
        next_probe = (next_low + next_high) >> 1
        result = config.search_low if next_low < config.search_low else next_low

        # fine acquisition step
        trial = self.acquired | (1 << self.bit_index) if self.bit_index >= 0 else self.acquired
        next_acquired = trial if probe_early else self.acquired
        next_trial = next_acquired | (1 << (self.bit_index - 1)) if self.bit_index > 0 else next_acquired

        self.ratio_write = False
        lock_before = self.lock_before
        self.lock_before = lock and self.tracking
        if act.seq_taken:
            self.load_request = self.reselect_request = False
            self.timer = 0
        elif self.timer != 15:
            self.timer += 1
        if first_decision:
            self.first_early = early

        if self.timing_lock and lock and self.tracking:
            self.timing_lock = False
            self.lock_cycles_valid = True
        elif self.timing_lock:
            self.lock_cycles = min(self.lock_cycles + 1, 0x3FFF)

        if not enable:
            self.state = IDLE
            self.load_request = self.reselect_request = False
            self.timing_lock = False
            return
        if act.preset:
            self.state = TRACK
            self.load_request = self.reselect_request = False
            self.have_last, self.run, self.refine_pending = False, 0, False
            return
        if start:
            self.state = START
            self.relock = self.cal_fail = self.lol = self.refine_pending = self.reselect_request = False
            self.lock_cycles, self.lock_cycles_valid, self.timing_lock = 0, False, True
            self._request(0, config.search_low, 0)
            return

        state = self.state
        if state == IDLE:
            self.state = TRACK
            self.have_last, self.run = False, 0
        elif state == START:
            if not waiting and timer == config.start_wait - 1:
                self.state = BAND
                self.timer = 0
        elif state == BAND:
            if band_read and act.seq_taken and band_done:
                self.state = COARSE
                self.search_low, self.search_high = config.search_low - 1, config.search_high + 1
        elif state == COARSE:
            if second_decision:
                self.search_low, self.search_high = next_low, next_high
                if next_high - next_low == 1:
                    self.state = FINE
                    self.coarse_found = result
                    self.acquired, self.bit_index = 0, 4
                    self._request(band, result, 16)
                else:
                    self._request(band, next_probe, 0)
        elif state == FINE:
            if second_decision:
                self.acquired = next_acquired
                self.bit_index -= 1
                if self.bit_index >= 0:
                    self._request(band, self.coarse_found, next_trial)
                else:
                    self.fine_found = next_acquired
                    if self.relock:
                        self.state = SETTLE
                        self._request(band, self.coarse_found, next_acquired)
                    else:
                        self.state = CALIBRATE
                        self.acquired, self.bit_index = 0, 4
                        self._request(band, self.coarse_found - 1, 16)
        elif state == CALIBRATE:
            if second_decision:
                self.acquired = next_acquired
                self.bit_index -= 1
                if self.bit_index >= 0:
                    self._request(band, self.coarse_found - 1, next_trial)
                elif next_acquired == FINE_TOP or next_acquired <= self.fine_found:
                    self.cal_fail = True
                    self.ratio_write, self.ratio = True, config.ratio_default
                    self.state = SETTLE
                    self._request(band, self.coarse_found, self.fine_found)
                    self.calibrations.append(("cal_fail", self.coarse_found, self.fine_found, next_acquired))
                else:
                    self.ratio_write, self.ratio = True, next_acquired - self.fine_found
                    self.state = RESELECT
                    self._request(band, self.coarse_found - 1, next_acquired)
                    self.calibrations.append(("relock", self.coarse_found, self.fine_found, next_acquired))
        elif state == RESELECT:
            if load_request and act.seq_taken:
                self.reselect_request = True
            elif reselect_request and act.seq_taken:
                self.state = SETTLE
        elif state == SETTLE:
            if not waiting and timer == config.settle_wait - 1:
                self.state = TRACK
                self.relock, self.have_last, self.run = False, False, 0
        elif state == TRACK:
            self._watch(codes, act, lock, lock_before)

    def _watch(self, codes, act, lock, lock_before):
        """Loss of lock and the ratio's refinement after a failed calibration."""
        config = self.config
        same_way = act.move and self.have_last and act.move_up == self.last_up
        long_run = same_way and self.run + 1 >= config.lol_run
        if act.move:
            self.run = min(self.run + 1, 63) if same_way else 1
            self.have_last, self.last_up = True, act.move_up
        refine_pending, refine_up = self.refine_pending, self.refine_up
        if act.swap and self.cal_fail:
            self.refine_pending, self.refine_up = True, act.move_up
        refined = FINE_TOP - codes.fine if refine_up else codes.fine
        if refine_pending and lock and not lock_before and refined != 0:
            self.refine_pending = False
            self.ratio_write, self.ratio = True, refined

        if config.lol_run and (act.pin or long_run):
            self.lol = self.relock = True
            self.state = COARSE
            self.search_low, self.search_high = config.search_low - 1, config.search_high + 1
            self._request(codes.band, (config.search_low + config.search_high) // 2, 0)


class Controller:
    """burtap_ctrl around the model: one call of clock() is one CLK_LOGIC edge."""

    def __init__(self, config=None):
        self.config = config or Config()
        self.sequencer = Sequencer(self.config)
        self.filter = DecisionFilter(self.config)
        self.codes = Codes(self.config)
        self.apply = Apply(self.config)
        self.lock_detector = LockDetector(self.config)
        self.enable = False
        self.cycle = 0
        self._start = False
        self._line_long = [False, False]
        self._commands = []
        self.last = Action()

    # Register commands, taken at the next edge

    def start(self):
        self.enable = True
        self._start = True

    def preset(self, band, coarse, fine, ratio):
        self._commands.append(("preset", (band, coarse, fine, ratio)))

    def force_step(self, amount, down=False):
        self._commands.append(("force", (amount, down)))

    def force_reselect(self):
        self._commands.append(("reselect", True))

    # Outputs

    @property
    def outputs(self):
        """(band, apply_req, fine_next, select_next) as the analog part sees them."""
        return self.codes.band, self.apply.apply_req, self.apply.fine_next, self.apply.select_next

    @property
    def lock(self):
        return self.lock_detector.lock

    @property
    def state(self):
        return STATE_NAMES[self.sequencer.state]

    def clock(self, early, line_long):
        sequencer, codes = self.sequencer, self.codes
        line_long_sync = self._line_long[1]
        # tables without a band check serve runs that start in tracking, never the band search
        if line_long_sync is None and sequencer.state == BAND:
            raise ValueError("the band search reads LINE_LONG, but the tables hold no band check threshold")
        tracking = sequencer.tracking
        seq = sequencer.outputs(codes.band, line_long_sync)
        step_request, step_up = self.filter.outputs(tracking)
        act = codes.decide(self.apply.ready, sequencer.hold_commands, step_request, step_up, seq)
        start, self._start = self._start, False
        clear_status = self.enable and start
        lock = self.lock_detector.lock

        self.filter.clock(tracking, act.preset, early, act.step)
        ratio_write, ratio = sequencer.ratio_write, sequencer.ratio
        sequencer.clock(self.enable, start, early, line_long_sync, codes, act, lock)
        self.apply.clock(act.load, act.coarse, act.fine)
        self.lock_detector.clock(tracking, act.preset, act.move, act.move_up)
        codes.clock(act, ratio_write, ratio, clear_status)

        # register commands are latched at this edge and act from the next
        for kind, value in self._commands:
            if kind == "preset":
                codes.preset_pending = value
            elif kind == "force":
                codes.force_pending = value
            else:
                codes.reselect_pending = True
        self._commands = []
        self._line_long = [None if line_long is None else bool(line_long), self._line_long[0]]
        self.last = act
        self.cycle += 1
