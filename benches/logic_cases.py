"""Cases of the logic bench: burtap_logic closed around the model's plant on the typical tables.

Each case states its pass conditions as named checks, and a case passes only
when every one holds.
"""

import os

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from benches.logic import true_ratio
from model.loop import initial_codes, lock_from_reset
from benches.logic_env import BIST_START, FORCE_RESELECT, HOLD_CYCLES, MONITOR, Bench, load_tables, record

LADDER_STEPS = 256
# Controller clock of the snapshot case, unrelated to CLK_LOGIC and above the 30 MHz the hold allows
READER_PS = 23_456
RATIO_DEFAULT = 12
INITIAL_ERROR_T = 0.4
# Reference cycles between the RTL's LOCKTIME and the model's: four logic cycles
MODEL_TOLERANCE_CYCLES = 16


def finish(name, bench, checks):
    failed = [what for what, ok in checks.items() if not ok]
    bench.note(failed=failed)
    record(name, not failed, bench.report)
    if os.environ.get("BURTAP_LOGIC_DUMP"):
        bench.dump(f"{os.environ['BURTAP_LOGIC_DUMP']}_{name}.txt")
    bench.dut._log.info("%s: %s", name, bench.report)
    assert not failed, f"{name}: {', '.join(failed)}"


async def locked_bench(dut, frequency_mhz, tables=None, lol_run=16):
    bench = Bench(dut, tables or load_tables(), frequency_mhz)
    await bench.begin()
    if lol_run != 16:
        await bench.configure(lol_run=lol_run)
    cycles = await bench.cold_start()
    bench.note(frequency_mhz=frequency_mhz, lock_reference_cycles=None if cycles is None else 4 * cycles)
    return bench, cycles


# Cold start

async def cold_start_case(dut, name, frequency_mhz):
    bench, cycles = await locked_bench(dut, frequency_mhz)
    status = await bench.settled_status()
    band, coarse, fine = await bench.codes()
    ratio, ratio_valid = await bench.ratio()
    lock_time, lock_time_valid = await bench.lock_time()
    expected = true_ratio(bench.tables, band, coarse, fine)
    bench.note(locktime_register=lock_time, band=band, coarse=coarse, fine=fine, ratio=ratio,
               plant_ratio=expected, status=repr(status))
    finish(name, bench, {
        "locked": cycles is not None and status.lock == 1 and status.state == "track",
        "one re-selection": status.reselections == 1,
        "no refusal": status.reselect_refused == 0,
        "no cal_fail or lol": status.cal_fail == 0 and status.lol == 0,
        "ratio within one code of the plant's": ratio_valid == 1 and expected is not None
                                                and abs(ratio - expected) <= 1,
        "LOCKTIME agrees with the bench": lock_time_valid == 1 and cycles is not None
                                          and abs(lock_time - 4 * cycles) <= 16,
    })


@cocotb.test()
async def cold_start_480(dut):
    await cold_start_case(dut, "cold_start_480", 480.0)


@cocotb.test()
async def cold_start_533(dut):
    await cold_start_case(dut, "cold_start_533", 533.0)


@cocotb.test()
async def cold_start_600(dut):
    await cold_start_case(dut, "cold_start_600", 600.0)


# Calibration that can't succeed

@cocotb.test()
async def calibration_pins(dut):
    """A weak fine cell: 31 codes cover 0.8 of a coarse step, so tap k-1 can't reach the lock point."""
    name = "calibration_pins"
    tables = load_tables()
    frequency_mhz = 533.0
    bench = Bench(dut, tables, frequency_mhz)
    band = next(band for band in range(8) if bench.plant.line_long(band))
    coarse = 9
    step = tables.band_taps_ps[band][coarse] - tables.band_taps_ps[band][coarse - 1]
    scale = 0.8 * step / tables.fine_ps[-1]
    tables.fine_ps = [value * scale for value in tables.fine_ps]
    # the lock point halfway between fine codes 12 and 13 at tap 10, where the error equals the detector's offset
    target = bench.plant.path_ps(band, coarse, 0) + (tables.fine_ps[12] + tables.fine_ps[13]) / 2
    bench.plant.shift_ps(bench.plant.period_ps + tables.detector_offset_ps - target)
    await bench.begin()
    cycles = await bench.cold_start()
    status = await bench.settled_status()
    codes = await bench.codes()
    ratio, ratio_valid = await bench.ratio()
    bench.note(frequency_mhz=frequency_mhz, fine_scale=round(scale, 3), lock_reference_cycles=None if cycles is None
               else 4 * cycles, codes=codes, ratio=ratio, status=repr(status))
    finish(name, bench, {
        "locked": cycles is not None and status.lock == 1 and status.state == "track",
        "cal_fail set": status.cal_fail == 1,
        "default ratio taken": ratio_valid == 1 and ratio == RATIO_DEFAULT,
        "locked at the acquired tap": codes[0] == band and codes[1] == coarse and abs(codes[2] - 12.5) <= 2,
        "no refusal or lol": status.reselect_refused == 0 and status.lol == 0,
    })


# BIST

def expected_reading(plant, band, coarse, fine):
    return abs(plant.error_ps(band, coarse, fine)) * LADDER_STEPS / plant.period_ps


async def run_bist(bench):
    await bench.command(BIST_START)
    waited = 0
    status = await bench.status()
    while not status.bist_done and waited < 60:
        await bench.logic_cycles(8)
        waited += 1
        status = await bench.status()
    word = await bench.read(MONITOR)
    return status, word & 31, (word >> 16) & 31, (word >> 24) & 31


async def bist_case(dut, name, frequency_mhz, offset_ps):
    tables = load_tables()
    tables.detector_offset_ps = offset_ps
    bench, cycles = await locked_bench(dut, frequency_mhz, tables)
    status, _, up, down = await run_bist(bench)
    # the codes the sequencer held for the readings
    band = bench.dut.control.code_band.value.to_unsigned()
    coarse = bench.dut.control.sequencer.bist_coarse.value.to_unsigned()
    fine = bench.dut.control.sequencer.bist_fine.value.to_unsigned()
    up_expected = expected_reading(bench.plant, band, coarse + 1, fine)
    down_expected = expected_reading(bench.plant, band, coarse - 1, fine)
    relocked = await bench.wait_for(lambda: int(bench.dut.lock.value) == 1, 600)
    bench.note(offset_ps=offset_ps, codes=(band, coarse, fine), bist_up=up, bist_down=down,
               up_expected=round(up_expected, 1), down_expected=round(down_expected, 1), status=repr(status))
    finish(name, bench, {
        "locked before BIST": cycles is not None,
        "BIST done and passed": status.bist_done == 1 and status.bist_pass == 1,
        "readings within two codes of the plant's errors": abs(up - up_expected) <= 2
                                                            and abs(down - down_expected) <= 2,
        "lock again after BIST": relocked is not None,
    })


@cocotb.test()
async def bist_offset_plus15_533(dut):
    await bist_case(dut, "bist_offset_plus15_533", 533.0, 15.0)


@cocotb.test()
async def bist_offset_minus15_533(dut):
    await bist_case(dut, "bist_offset_minus15_533", 533.0, -15.0)


@cocotb.test()
async def bist_offset_plus15_600(dut):
    await bist_case(dut, "bist_offset_plus15_600", 600.0, 15.0)


@cocotb.test()
async def bist_offset_minus15_600(dut):
    await bist_case(dut, "bist_offset_minus15_600", 600.0, -15.0)


@cocotb.test()
async def bist_faulty_coarse_step(dut):
    """Tap k+1 of the locked band only 10% of a coarse step after tap k: BIST must fail."""
    name = "bist_faulty_coarse_step"
    bench, cycles = await locked_bench(dut, 533.0)
    band, coarse, _ = (bench.dut.control.code_band.value.to_unsigned(),
                       bench.dut.control.code_coarse.value.to_unsigned(),
                       bench.dut.control.code_fine.value.to_unsigned())
    taps = bench.tables.band_taps_ps[band]
    taps[coarse + 1] = taps[coarse] + 0.1 * (taps[coarse + 1] - taps[coarse])
    status, _, up, down = await run_bist(bench)
    bench.note(codes=(band, coarse), bist_up=up, bist_down=down, status=repr(status))
    finish(name, bench, {
        "locked before BIST": cycles is not None,
        "BIST done and failed": status.bist_done == 1 and status.bist_pass == 0,
    })


# Loss of lock

@cocotb.test()
async def lol_frequency_step(dut):
    """Locked at 533 MHz, the reference steps to 600 MHz: lol, then relock from the coarse search."""
    name = "lol_frequency_step"
    bench, cycles = await locked_bench(dut, 533.0)
    before = await bench.codes()
    step_cycle = bench.cycle
    bench.plant.set_frequency(600.0)
    lost = await bench.wait_for(lambda: bench.lol_rise is not None, 400)
    relocked = await bench.wait_for(lambda: bench.lol_rise is not None
                                    and any(rise > bench.lol_rise for rise in bench.lock_rises), 600)
    status = await bench.settled_status()
    after = await bench.codes()
    bench.note(codes_before=before, codes_after=after,
               lol_after_cycles=None if lost is None else bench.lol_rise - step_cycle,
               relock_cycles=None if relocked is None else
               min(rise for rise in bench.lock_rises if rise > bench.lol_rise) - bench.lol_rise,
               final_error_ps=round(bench.plant.phase_error_ps, 1), status=repr(status))
    finish(name, bench, {
        "locked at 533 MHz": cycles is not None,
        "lol set after the step": lost is not None and status.lol == 1,
        "lock again": relocked is not None and status.lock == 1 and status.state == "track",
        "new tap": after[1] != before[1],
        "no cal_fail": status.cal_fail == 0,
    })


# Re-selection refused without a ratio

@cocotb.test()
async def reselect_without_ratio(dut):
    name = "reselect_without_ratio"
    # Without a ratio a step past either end pins, so loss of lock is turned off here
    bench, cycles = await locked_bench(dut, 533.0, lol_run=0)
    band, coarse, fine = await bench.codes()
    ratio, _ = await bench.ratio()
    await bench.preset(band, coarse, fine, 0)
    await bench.logic_cycles(8)
    await bench.command(FORCE_RESELECT)
    refused = await bench.settled_status()
    refused_codes = await bench.codes()
    _, refused_valid = await bench.ratio()

    await bench.preset(band, coarse, fine, ratio)
    await bench.logic_cycles(8)
    await bench.command(FORCE_RESELECT)
    accepted = await bench.settled_status()
    accepted_codes = await bench.codes()
    bench.note(codes=(band, coarse, fine), ratio=ratio, refused=repr(refused), codes_refused=refused_codes,
               accepted=repr(accepted), codes_accepted=accepted_codes)
    finish(name, bench, {
        "locked": cycles is not None,
        "ratio_valid low after a preset without ratio": refused_valid == 0,
        "refused": refused.reselect_refused == 1 and refused_codes[1] == coarse,
        "accepted once the ratio is back": accepted.reselect_refused == 0
                                           and abs(accepted_codes[1] - coarse) == 1
                                           and accepted.reselections == refused.reselections + 1,
    })


# Exported snapshot on an unrelated clock

@cocotb.test()
async def snapshot_async_reader(dut):
    """A controller on its own clock synchronises code_update and takes the codes through swaps."""
    name = "snapshot_async_reader"
    bench, cycles = await locked_bench(dut, 533.0)
    captures = []
    updates = []
    stop = False

    def exported():
        return (dut.code_band.value.to_unsigned(), dut.code_coarse.value.to_unsigned(),
                dut.code_fine.value.to_unsigned(), dut.code_ratio.value.to_unsigned())

    async def reader():
        stages = [0, 0, 0]
        while not stop:
            await Timer(READER_PS, unit="ps")
            await ReadOnly()
            stages = [int(dut.code_update.value)] + stages[:2]
            if stages[1] != stages[2]:
                captures.append(exported())

    async def watcher():
        last_update = int(dut.code_update.value)
        last_codes = exported()
        while not stop:
            await RisingEdge(dut.clk_logic)
            await ReadOnly()
            update, codes = int(dut.code_update.value), exported()
            if update != last_update:
                updates.append((bench.cycle, True))
            elif codes != last_codes:
                updates.append((bench.cycle, False))
            last_update, last_codes = update, codes

    cocotb.start_soon(reader())
    cocotb.start_soon(watcher())
    first = len(bench.live_codes)
    for index in range(1200):
        bench.plant.shift_ps(-0.35)
        if index in (400, 800):
            cocotb.start_soon(bench.command(FORCE_RESELECT))
        await RisingEdge(dut.clk_logic)
    await bench.logic_cycles(120)
    stop = True
    await bench.logic_cycles(4)
    recent = {codes for _, codes, *_ in bench.trace[-(2 * HOLD_CYCLES + 8):]}
    coarse_seen = {codes[1] for _, codes, *_ in bench.trace[-1300:]}
    strays = [codes for codes in captures if codes not in bench.live_codes]
    silent = [cycle for cycle, toggled in updates if not toggled]
    toggles = [cycle for cycle, toggled in updates if toggled]
    gaps = [later - earlier for earlier, later in zip(toggles, toggles[1:])]
    bench.note(captures=len(captures), codes_seen=len(bench.live_codes) - first, taps_seen=sorted(coarse_seen),
               shortest_hold_cycles=min(gaps) if gaps else None, strays=strays[:5])
    finish(name, bench, {
        "locked": cycles is not None,
        "swaps took place": len(coarse_seen) >= 3,
        "enough captures": len(captures) >= 10,
        "every capture a set of codes the loop held": not strays,
        "exported codes change only with code_update": not silent,
        "held for the stated time": bool(gaps) and min(gaps) >= HOLD_CYCLES,
        "last capture held by the loop within two hold times": bool(captures) and captures[-1] in recent,
    })


# Agreement with the model's behavioural controller

async def model_case(dut, name, frequency_mhz):
    """Lock from reset with a 0.4T phase error, in the RTL and in model.loop on the same tables."""
    tables = load_tables()
    model = lock_from_reset(load_tables(), frequency_mhz, error_t=INITIAL_ERROR_T)
    bench = Bench(dut, tables, frequency_mhz)
    bench.plant.preset(*initial_codes(bench.plant, INITIAL_ERROR_T))
    await bench.begin()
    cycles = await bench.cold_start()
    await bench.settled_status()
    lock_time, lock_time_valid = await bench.lock_time()
    band, coarse, fine = await bench.codes()
    ratio, _ = await bench.ratio()
    difference = lock_time - model.locktime_register if lock_time_valid else None
    bench.note(frequency_mhz=frequency_mhz, locktime_register=lock_time, model_locktime=model.locktime_register,
               difference=difference, codes=(band, coarse, fine), model_codes=(model.band, model.coarse, model.fine),
               ratio=ratio, model_ratio=model.ratio, tolerance=MODEL_TOLERANCE_CYCLES)
    finish(name, bench, {
        "locked": cycles is not None and lock_time_valid == 1,
        "same band, tap and ratio": (band, coarse, ratio) == (model.band, model.coarse, model.ratio),
        "lock cycles within the tolerance": difference is not None and abs(difference) <= MODEL_TOLERANCE_CYCLES,
    })


@cocotb.test()
async def model_lock_480(dut):
    await model_case(dut, "model_lock_480", 480.0)


@cocotb.test()
async def model_lock_533(dut):
    await model_case(dut, "model_lock_533", 533.0)


@cocotb.test()
async def model_lock_600(dut):
    await model_case(dut, "model_lock_600", 600.0)
