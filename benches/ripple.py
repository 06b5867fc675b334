"""Supply ripple bench: CLK360 against RX_CLK with the codes held and a 50 MHz sine on the delay path's supply.

    python3 -m benches.ripple [CORNER] [--clean-vfine | --clean BLOCK ...]
"""

import argparse
import re
import sys
import time

import numpy as np

from burtap import bench, kit, measure
from benches import characterize, core, line, pathtables

RIPPLE_MV_PP = 12.0
RIPPLE_MHZ = 50.0
# 32 reference cycles span 3.002 ripple cycles, so after three ripple cycles the edges sample the sine at the
# same phases again. At tt, with mux16 and fine extracted, the bench of commit 55b46b1 read 29.97 ps pp over
# its first 64 ns and 30.01 over 200 ns (`signoff sim signoff/burtap.toml ripple --corner tt`).
RIPPLE_NS = 64.0
# The ripple starts after WARMUP_CYCLES. The edges launched from FLOOR_CYCLE until the ripple starts give the
# bench's own floor, past the slow first wavefronts of the line.
WARMUP_CYCLES = 10
FLOOR_CYCLE = 4
MAX_STEP_PS = 20
OPTIONS = characterize.KLU_OPTIONS
TABLE_CODES = [0, 8, 16, 24, 31]
MIDDLE_CODE = 16
WRITTEN = ["rx_clk", "clk360"]
PROBES = ["vdd_path", "xpath.vfine"]

# blocks of the path that a by-hand run can move to the clean supply, by the cell they instantiate
PATH_BLOCKS = {"line": "dline", "tapbuf": "tapbuf", "mux16": "mux16", "fine": "fine", "dac": "dac"}
SUPPLY_PIN = re.compile(r"\bVDD(?:_DAC)? (VSS (\w+))\b")


def hold_point(tables):
    """Band, tap and fine code held under ripple, and the path the tables give for them.

    We take the band the search picks and, of the taps that lock at one period inside the fine range, the
    one whose lock code lies nearest the middle of the range. The fine code is that lock rounded. The tables
    interpolate the fine delay between TABLE_CODES, so RX_CLK to CLK360 lies within about a fine step of one
    period, and the run prints the path it measures.
    """
    locks = tables.locks()
    if not locks:
        raise measure.MeasureError("no tap locks inside the fine range")
    coarse, fine = min(locks, key=lambda lock: abs(lock[1] - MIDDLE_CODE))
    code = int(round(fine))
    path = tables.path_at_code0()[coarse] + float(np.interp(code, tables.fine_codes, tables.fine_delays))
    return tables.band, coarse, code, path


def supplies(ripple_start_ps, dac_on_ripple):
    """The delay path's own supply, VDD plus the sine from ripple_start_ps, and the node the DAC runs from."""
    source = (f"vripple vdd_path 0 sin({{vdd}} {RIPPLE_MV_PP / 2000:g} {RIPPLE_MHZ * 1e6:g} "
              f"{ripple_start_ps * 1e-12:.6g})\n")
    return source, "vdd_path", "vdd_path" if dac_on_ripple else "vdd"


def ripple_run(setting, name, point, dac_on_ripple, ripple_ns, label, frequency_mhz=core.FREQUENCY_MHZ):
    """One held-code run: the floor from the warm-up and the figures under ripple.

    With dac_on_ripple false, whatever the path level runs from its VDD_DAC pin sees the clean supply.
    """
    band, coarse, fine, path = point
    period = core.period_ps(frequency_mhz)
    start = WARMUP_CYCLES * period
    stop = start + ripple_ns * 1000
    _, wave_time, columns, _ = characterize._run(
        setting, name, frequency_mhz, [(0, band)], [(0, coarse)], [(0, fine)], stop + path + period,
        MAX_STEP_PS, OPTIONS, PROBES, supplies(start, dac_on_ripple), written=WRITTEN)
    vdd = setting.vdd

    # launched early enough that CLK360 rises before the ripple starts
    floor = measure.path_ripple(wave_time, columns["rx_clk"], columns["clk360"], vdd, period, path,
                                FLOOR_CYCLE * period, start - path - period / 4)
    rippled = measure.path_ripple(wave_time, columns["rx_clk"], columns["clk360"], vdd, period, path, start, stop)

    # VFINE kicks by tens of mV at every clock edge, so its ripple is read on the mean of each cycle
    cycles = int((stop - start) // period)
    supply_pp = 1000 * float(np.ptp(measure.cycle_means(wave_time, columns["vdd_path"], start, period, cycles)))
    vfine_pp = 1000 * float(np.ptp(measure.cycle_means(wave_time, columns["xpath.vfine"], start, period, cycles)))
    print(f"# {name}: {label}, path {floor.mean:.1f} ps "
          f"({floor.mean / period:.4f}T) over {floor.cycles} cycles before the ripple, pp {floor.pp:.2f} ps; "
          f"under ripple {rippled.pp:.2f} ps pp over {rippled.cycles} cycles, mean {rippled.mean:.1f} ps, "
          f"cycle means of the path supply {supply_pp:.2f} mV pp and of VFINE {vfine_pp:.2f} mV pp")
    return floor, rippled


def split_path(blocks):
    """The path level with the named blocks on its VDD_DAC pin and every other block on VDD."""
    cells = {PATH_BLOCKS[block] for block in blocks}
    moved = set()

    def pin(match):
        if match[2] in cells:
            moved.add(match[2])
            return "VDD_DAC " + match[1]
        return "VDD " + match[1]

    text = SUPPLY_PIN.sub(pin, (kit.ROOT / "cells" / "path.spice").read_text())
    if moved != cells:
        raise measure.MeasureError(f"no instance of {sorted(cells - moved)} in the path level")
    return text


class SplitSetting:
    """A bench setting whose decks include a path level written into the run folder."""

    def __init__(self, setting, path_file):
        self.setting = setting
        self.path_file = path_file

    def __getattr__(self, name):
        return getattr(self.setting, name)

    def includes(self, parents=()):
        return self.setting.includes([parent for parent in parents if parent != "path"]) + \
            f".include {self.path_file}\n"


def clean_blocks_run(setting, point, blocks):
    """By hand only: the rippled run with some blocks of the path on the clean supply."""
    name = "ripple_clean_" + "_".join(blocks)
    path_file = setting.folder / f"{name}_path.spice"
    path_file.write_text(split_path(blocks))
    _, rippled = ripple_run(SplitSetting(setting, path_file), name, point, False, RIPPLE_NS,
                            f"{', '.join(blocks)} on the clean supply")
    return rippled


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?")
    by_hand = parser.add_mutually_exclusive_group()
    by_hand.add_argument("--clean-vfine", action="store_true",
                         help="by hand: run only the rippled deck, with the DAC on the clean supply")
    by_hand.add_argument("--clean", nargs="+", choices=sorted(PATH_BLOCKS),
                         help="by hand: run only the rippled deck, with these blocks on the clean supply")
    arguments = parser.parse_args(argv)
    setting = bench.Setting("ripple", line.CELLS, [arguments.corner] if arguments.corner else [])
    started = time.monotonic()

    tables = pathtables.measure_tables(setting, core.FREQUENCY_MHZ, TABLE_CODES, MAX_STEP_PS, OPTIONS)
    point = hold_point(tables)
    band, coarse, fine, path = point
    print(f"# held codes: band {band}, coarse {coarse} (tap {coarse + 1}), fine {fine}; the tables give "
          f"{path:.1f} ps ({path / tables.period:.4f}T)")

    if arguments.clean:
        rippled = clean_blocks_run(setting, point, arguments.clean)
        bench.report({"clk360_pp_clean_blocks_ps": rippled.pp, "minutes": (time.monotonic() - started) / 60})
        return

    if arguments.clean_vfine:
        _, clean = ripple_run(setting, "ripple_clean_vfine", point, False, RIPPLE_NS, "DAC on the clean supply")
        bench.report({"clk360_pp_clean_vfine_ps": clean.pp, "minutes": (time.monotonic() - started) / 60})
        return

    floor, rippled = ripple_run(setting, "ripple", point, True, RIPPLE_NS, "whole path on the rippled supply")
    bench.report({
        "clk360_pp_ps": rippled.pp,
        "clk360_pp_floor_ps": floor.pp,
        "path_over_t": floor.mean / tables.period,
        "minutes": (time.monotonic() - started) / 60,
        "cpu_minutes": bench.cpu_minutes(),
    })


if __name__ == "__main__":
    main(sys.argv[1:])
