"""burtap_logic in Icarus closed around the model's plant, for the cocotb cases of the logic bench."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.plant import Plant
from model.tables import Tables

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_TABLES = ROOT / "tests" / "cases" / "model_tables_tt.json"

# Register offsets and CTRL bits of the register block
CTRL, PRESET, CONFIG, STATUS, CODES, RATIO, MONITOR, LOCKTIME = range(0, 32, 4)
ENABLE, START, BIST_START, FORCE_RESELECT, PRESET_EN, MON_START, FORCE_STEP = (1 << bit for bit in range(7))

STATES = ("idle", "track", "start", "band", "coarse", "fine", "calibrate", "reselect", "settle", "bist")
PCLK_PS = 10_000
HOLD_CYCLES = 16
SEARCH_LOW, SEARCH_HIGH = 6, 11


def tables_path():
    return Path(os.environ.get("BURTAP_LOGIC_TABLES", DEFAULT_TABLES))


def load_tables():
    return Tables.load(tables_path())


class Status:
    def __init__(self, word):
        self.lock = word & 1
        self.lol = (word >> 1) & 1
        self.cal_fail = (word >> 2) & 1
        self.reselect_refused = (word >> 3) & 1
        self.bist_done = (word >> 4) & 1
        self.bist_pass = (word >> 5) & 1
        self.busy = (word >> 6) & 1
        self.state = STATES[(word >> 8) & 15] if (word >> 8) & 15 < len(STATES) else "unknown"
        self.reselections = (word >> 12) & 15

    def __repr__(self):
        return (f"lock {self.lock} lol {self.lol} cal_fail {self.cal_fail} refused {self.reselect_refused} "
                f"bist {self.bist_done}/{self.bist_pass} state {self.state} reselections {self.reselections}")


class Bench:
    """Clocks, the APB master, and the plant run four reference cycles a logic cycle."""

    def __init__(self, dut, tables, frequency_mhz, seed=1):
        self.dut = dut
        self.tables = tables
        self.plant = Plant(tables, frequency_mhz, seed=seed)
        self.cycle = 0
        self.trace = []
        self.live_codes = set()
        self.lock_rise = None
        self.lol_rise = None
        self.lock_rises = []
        self.report = {}

    # Start-up

    async def begin(self):
        dut = self.dut
        period = 2 * round(2 * self.plant.period_ps)
        Clock(dut.clk_logic, period, unit="ps").start()
        Clock(dut.pclk, PCLK_PS, unit="ps").start()
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "early", "line_long", "mon_high"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        dut.presetn.value = 0
        await Timer(3 * PCLK_PS, unit="ps")
        await FallingEdge(dut.pclk)
        dut.presetn.value = 1
        await FallingEdge(dut.clk_logic)
        dut.rst_n.value = 1
        cocotb.start_soon(self._plant_loop())
        # both domains leave reset on their second edge after the later release
        await Timer(3 * PCLK_PS, unit="ps")

    async def _plant_loop(self):
        dut = self.dut
        plant = self.plant
        while True:
            await RisingEdge(dut.clk_logic)
            await ReadOnly()
            self.cycle += 1
            band = int(dut.band.value)
            apply_req = int(dut.apply_req.value)
            fine_next = int(dut.fine_next.value)
            select_next = int(dut.select_next.value)
            mon_en = int(dut.mon_en.value)
            ladder = int(dut.mon_ladder.value)
            codes = (int(dut.control.code_band.value), int(dut.control.code_coarse.value),
                     int(dut.control.code_fine.value), int(dut.control.code_ratio.value))
            self.live_codes.add(codes)
            lock = int(dut.lock.value)
            lol = int(dut.lol.value)
            if lock and not (self.trace and self.trace[-1][2]):
                self.lock_rises.append(self.cycle)
            if lock and self.lock_rise is None:
                self.lock_rise = self.cycle
            if lol and self.lol_rise is None:
                self.lol_rise = self.cycle
            state = int(dut.control.state.value)
            self.trace.append((self.cycle, codes, lock, lol, state))

            # CLK_LOGIC rises just after RX_CLK, so these outputs act from the RX_CLK edge
            # of this logic edge on, and the next logic edge reads the decision that the
            # detector registered on the falling edge after the last of the four.
            decisions = [plant.reference_cycle(band, apply_req, fine_next, select_next) for _ in range(4)]
            long = plant.line_long(band)
            high = bool(mon_en) and plant.monitor(ladder)

            await FallingEdge(dut.clk_logic)
            dut.early.value = int(decisions[-1])
            dut.line_long.value = int(long)
            dut.mon_high.value = int(high)

    async def logic_cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_logic)

    async def wait_for(self, condition, limit):
        """Logic cycles until condition() holds, or None after limit cycles."""
        for waited in range(limit):
            if condition():
                return waited
            await RisingEdge(self.dut.clk_logic)
        return None

    # APB

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await FallingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        await ReadOnly()
        value = int(dut.prdata.value)
        await FallingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        return value

    async def command(self, bits, control=ENABLE | PRESET_EN):
        """One CTRL write with the levels kept, after the last command has been taken."""
        for _ in range(200):
            if not Status(await self.read(STATUS)).busy:
                break
        else:
            raise AssertionError("a command stayed busy for 200 register reads")
        await self.write(CTRL, control | bits)

    async def status(self):
        return Status(await self.read(STATUS))

    async def settled_status(self):
        """STATUS after the snapshot has had time to carry the present state to PCLK."""
        await self.logic_cycles(2 * HOLD_CYCLES + 4)
        return await self.status()

    async def codes(self):
        word = await self.read(CODES)
        return word & 7, (word >> 4) & 15, (word >> 8) & 31

    async def ratio(self):
        word = await self.read(RATIO)
        return word & 31, (word >> 8) & 1

    async def lock_time(self):
        word = await self.read(LOCKTIME)
        return word & 0xFFFF, (word >> 31) & 1

    async def configure(self, lock_reversals=2, lol_run=16, track_threshold=6, ratio_default=12):
        await self.write(CONFIG, lock_reversals | (lol_run << 8) | (track_threshold << 16) | (ratio_default << 24))

    async def preset(self, band, coarse, fine, ratio):
        await self.write(PRESET, band | (coarse << 4) | (fine << 8) | (ratio << 16))

    # Cold start

    async def cold_start(self, limit=600):
        """Enable with a start command; logic cycles from the write to lock, or None."""
        await self.write(CTRL, ENABLE | START | PRESET_EN)
        issued = self.cycle
        self.lock_rise = None
        if await self.wait_for(lambda: self.lock_rise is not None, limit) is None:
            return None
        return self.lock_rise - issued

    def dump(self, path):
        with open(path, "w") as handle:
            for cycle, codes, lock, lol, state in self.trace:
                handle.write(f"{cycle} {STATES[state] if state < len(STATES) else state} {codes} {lock} {lol}\n")

    def note(self, **values):
        self.report.update(values)


def record(name, passed, report):
    """Append one case's result to the report file that the runner prints."""
    target = os.environ.get("BURTAP_LOGIC_REPORT")
    if not target:
        return
    with open(target, "a") as handle:
        handle.write(json.dumps({"case": name, "passed": bool(passed), **report}) + "\n")
