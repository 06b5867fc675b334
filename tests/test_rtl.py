"""Icarus benches of the loop logic, its synthesis and the d_cosim wrapper in ngspice."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from burtap import kit

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"
WRAPPER = ROOT / "benches" / "cosim" / "burtap_cosim.sv"

HARNESS = ["apply_monitor.sv", "ctrl_harness.sv"]
SUPPORT = {
    "tb_reset": [],
    "tb_filter": HARNESS,
    "tb_codes": HARNESS,
    "tb_lock": HARNESS,
    "tb_apply": HARNESS,
    "tb_loop": ["plant.sv", "apply_monitor.sv", "loop_case.sv"],
    "tb_start": ["plant.sv"],
}
SUMMARY = re.compile(r"^SUMMARY checks=(\d+) failures=(\d+)$", re.MULTILINE)


def compile_sources(sources, top, output):
    done = subprocess.run(["iverilog", "-g2012", "-I", str(BENCHES), "-s", top, "-o", str(output)]
                          + [str(source) for source in sources], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("bench", sorted(SUPPORT))
def test_bench(bench, tmp_path):
    sources = RTL + [BENCHES / name for name in SUPPORT[bench]] + [BENCHES / f"{bench}.sv"]
    compile_sources(sources, bench, tmp_path / f"{bench}.vvp")
    done = subprocess.run(["vvp", "-n", f"{bench}.vvp"], cwd=tmp_path, capture_output=True, text=True)
    text = done.stdout + done.stderr
    print(text)

    failed = [line for line in text.splitlines() if "FAIL" in line]
    summary = SUMMARY.findall(text)
    assert not failed, "\n".join(failed)
    assert done.returncode == 0, text
    assert len(summary) == 1, "no summary line"
    checks, failures = (int(value) for value in summary[0])
    assert checks > 0 and failures == 0


def test_synthesis(tmp_path):
    env = dict(os.environ, TMPDIR="/tmp")
    script = f"read_slang {' '.join(str(path) for path in RTL)} --top burtap_logic; synth -top burtap_logic; stat"
    done = subprocess.run(["yosys", "-p", script], cwd=tmp_path, env=env, capture_output=True, text=True)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text[-3000:]
    assert "Build succeeded: 0 errors" in text
    assert not re.search(r"\$_?DLATCH", text, re.IGNORECASE), "latch inferred"
    assert re.search(r"^\s+\d+ cells$", text, re.MULTILINE)


SCHEDULE = """\
# cycle event
4 preset 5 6 19 9
40 step 8 up
60 step 3 down
80 reselect
"""

OUTPUTS = "fn4 fn3 fn2 fn1 fn0 sn3 sn2 sn1 sn0 apply band2 band1 band0 lock".split()

DECK = """\
burtap_cosim in d_cosim
.model logic d_cosim simulation="ivlng" sim_args=["burtap_cosim.vvp" "+schedule+schedule.txt" "+log+logic.log"] delay=10p
.model to_digital adc_bridge (in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge (out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)
vclk clk 0 pulse(0 1.2 1n 50p 50p 3.7n 7.5n)
vearly early 0 0
vlong line_long 0 0
abridge [clk early line_long] [dclk dearly dlong] to_digital
alogic [dclk dearly dlong] [{outputs}] logic
aout [{outputs}] [{analog}] to_analog
.control
set wr_singlescale
set wr_vecnames
tran 10p {stop}
wrdata outputs.txt {probes}
.endc
.end
"""


def deck(stop):
    return DECK.format(outputs=" ".join(OUTPUTS), analog=" ".join("a" + name for name in OUTPUTS),
                       probes=" ".join(f"v(a{name})" for name in OUTPUTS), stop=stop)


def bits(levels):
    return sum(int(level) << (len(levels) - 1 - index) for index, level in enumerate(levels))


def test_cosim_wrapper(tmp_path):
    compile_sources([WRAPPER] + RTL, "burtap_cosim", tmp_path / "burtap_cosim.vvp")
    (tmp_path / "schedule.txt").write_text(SCHEDULE)
    kit.run(deck("800n"), tmp_path, "cosim", minutes=10)

    log = (tmp_path / "logic.log").read_text().splitlines()
    events = [line for line in log if line.startswith("event")]
    assert events == ["event 4 preset 5 6 19 9", "event 40 step 8 up", "event 60 step 3 down",
                      "event 80 reselect"]
    rows = [[float(field) for field in line.split()] for line in log if line[:1].isdigit()]
    assert len(rows) > 100

    # The outputs just before every edge equal the codes logged at that edge
    data = np.loadtxt(tmp_path / "outputs.txt", skiprows=1)
    for row in rows[1:]:
        cycle, time_ps, _, band, coarse, fine, _, apply, lock = (int(value) for value in row[:9])
        index = np.searchsorted(data[:, 0], time_ps * 1e-12 - 1e-9)
        high = data[index, 1:] > 0.6
        seen = (bits(high[0:5]), bits(high[5:9]), int(high[9]), bits(high[10:13]), int(high[13]))
        assert seen == (fine, coarse ^ (coarse >> 1), apply, band, lock), f"cycle {cycle}"

    # Reset codes until the preset, which goes through the register block and
    # is in place before tracking starts
    codes = {int(row[0]): tuple(int(value) for value in row[3:6]) for row in rows}
    assert codes[9] == (0, 0, 0)
    assert codes[10] == (5, 6, 19)
    assert codes[11] == (5, 6, 19)


def test_cosim_cold_start(tmp_path):
    """A start event through the register block. With EARLY and LINE_LONG held low the band search
    ends at band 7 and every probe reads late, so the relock at tap k-1 ends at code 0, at or below
    f, and calibration fails. Tracking from (7, 6, 0) with the default ratio then steps down and
    swaps, and after 16 steps one way the loss of lock relocks from the coarse search."""
    compile_sources([WRAPPER] + RTL, "burtap_cosim", tmp_path / "burtap_cosim.vvp")
    (tmp_path / "schedule.txt").write_text("# cycle event\n6 start\n")
    kit.run(deck("1600n"), tmp_path, "cosim", minutes=10)

    log = (tmp_path / "logic.log").read_text().splitlines()
    assert [line for line in log if line.startswith("event")] == ["event 6 start"]
    rows = [[int(float(field)) for field in line.split()] for line in log if line[:1].isdigit()]
    codes = [tuple(row[3:6]) for row in rows]
    bands = [band for band, _, _ in codes]
    assert bands.index(1) < bands.index(2) < bands.index(7)
    search = codes.index((7, 8, 0))  # first probe, the middle of the window 6 to 11
    calibration = codes.index((7, 5, 16))
    back = next(index for index, row in enumerate(rows) if codes[index] == (7, 6, 0) and row[6] == 1)
    swapped = codes.index((7, 4, 12))
    relock = codes.index((7, 8, 0), swapped)
    assert search < calibration < back < swapped < relock
    assert all(row[8] == 0 for row in rows)


def test_cosim_preset_in_place(tmp_path):
    """A preset for cycle 0 is in place at reset. The outputs show it from the d_cosim delay on, the code
    controller takes it through its preset path once the apply handshake is ready, which sets ratio_valid,
    and a later step still goes through the register block."""
    compile_sources([WRAPPER] + RTL, "burtap_cosim", tmp_path / "burtap_cosim.vvp")
    (tmp_path / "schedule.txt").write_text("0 preset 5 6 19 9\n20 step 8 up\n")
    kit.run(deck("300n"), tmp_path, "cosim", minutes=10)

    log = (tmp_path / "logic.log").read_text().splitlines()
    assert [line for line in log if line.startswith("event")] == ["event 0 preset 5 6 19 9", "event 20 step 8 up"]
    rows = [[int(float(field)) for field in line.split()] for line in log if line[:1].isdigit()]
    assert all(tuple(row[3:6]) == (5, 6, 19) for row in rows[:7])
    assert [row[6] for row in rows[:8]] == [0] * 6 + [1] * 2

    # the outputs hold the preset from the first nanosecond, before any clock edge
    data = np.loadtxt(tmp_path / "outputs.txt", skiprows=1)
    early = data[(data[:, 0] > 0.1e-9) & (data[:, 0] < rows[0][1] * 1e-12)]
    high = early[:, 1:] > 0.6
    assert early.shape[0] > 0
    assert all((bits(row[0:5]), bits(row[5:9]), bits(row[10:13])) == (19, 6 ^ 3, 5) for row in high)

    # the loop steps down on late decisions, and the forced step jumps eight codes up
    fine = [row[5] for row in rows]
    jumps = [index for index in range(21, len(fine)) if fine[index] - fine[index - 1] == 8]
    assert len(jumps) == 1 and jumps[0] <= 24


@pytest.mark.parametrize("scheduled", [1, 4])
def test_cosim_preset_lands_at_cycle_10(scheduled, tmp_path):
    """The register writes that precede a preset and its synchroniser set when it reaches the codes, so a
    preset scheduled at logic cycle 1 lands no earlier than one at 4. Every transistor deck spends those
    ten logic cycles before its first event."""
    compile_sources([WRAPPER] + RTL + [BENCHES / "tb_cosim_clock.sv"], "tb_cosim_clock", tmp_path / "clock.vvp")
    (tmp_path / "schedule.txt").write_text(f"{scheduled} preset 1 6 21 13\n")
    done = subprocess.run(["vvp", "clock.vvp", "+schedule=schedule.txt", "+log=logic.log"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [[int(float(field)) for field in line.split()]
            for line in (tmp_path / "logic.log").read_text().splitlines() if line[:1].isdigit()]
    landed = [row[0] for row in rows if tuple(row[3:6]) == (1, 6, 21)]
    assert landed and landed[0] == 10
