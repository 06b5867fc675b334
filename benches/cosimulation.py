"""The whole transistor deck with the loop logic in d_cosim, shared by the loop and swap benches."""

import subprocess

import numpy as np

from burtap import kit, logiclog, measure
from benches import core

LOGIC_SOURCES = sorted((kit.ROOT / "rtl").glob("*.sv")) + [kit.ROOT / "benches/cosim/burtap_cosim.sv"]
CELLS = ["rx", "dstage", "tapbuf", "bandchk", "mux16", "retime", "fine", "dac", "bbpd", "div4", "mon_xor"]
TO_LOGIC = ["clk_logic", "early", "line_long"]
FROM_LOGIC = ["fn4", "fn3", "fn2", "fn1", "fn0", "sn3", "sn2", "sn1", "sn0", "apply_req", "b2", "b1", "b0", "lock"]
# A 20 ps ceiling halves the time points of a 10 ps one; tap times moved by 0.8 ps a stage (1%).
MAX_STEP_PS = 20
# Looser tolerances take 44% fewer iterations; CLK360 moved by 4 ps of a 1.9 ns path (0.2%).
# KLU takes the operating point in 60% of SPARSE's time and the transient in 92% (benches.runtime).
OPTIONS = ".option method=trap reltol=4e-3 abstol=1e-9 vntol=1e-4\n.option klu"
# the codes the analog part holds are read at the end of these reference cycles
CODE_CYCLES = (1, 2)
CODE_NODES = ([f"xcore.f{bit}" for bit in range(5)] + [f"b{bit}" for bit in range(3)]
              + [f"xcore.k{leaf}" for leaf in range(16)] + [f"xcore.g{group}" for group in range(4)])


def compile_logic(folder):
    """Build the logic for d_cosim in the run folder; ngspice lowers the case of the path, so it stays relative."""
    target = folder / "burtap_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "burtap_cosim", "-o", str(target), *map(str, LOGIC_SOURCES)],
                   check=True, capture_output=True, text=True)
    return target.name


def preset_lines(preset, vdd, period):
    """Initial state of retime's fine register and the reads of the codes the analog part holds.

    The logic's outputs reach the bridges a d_cosim delay after time zero, so the operating point sees
    them all low. retime's select latches stand open on DEAD there and follow SN once it settles, and so
    does the fine register where CLK360 and its enable leave it open. Where they leave it shut, its
    storage nodes keep the operating point's levels, which the .ic lines set to the preset.
    """
    _, _, fine = preset
    lines = ["* fine register at the preset"]
    for bit in range(5):
        level = (fine >> bit) & 1
        lines.append(f".ic v(xcore.xretime.mf{bit})={(1 - level) * vdd:.4f} v(xcore.f{bit})={level * vdd:.4f}")
    lines.append("* codes the analog part holds")
    for cycle in CODE_CYCLES:
        at = core.REFERENCE_DELAY_PS + cycle * period
        for node in CODE_NODES:
            lines.append(f".meas tran {code_measure(node, cycle)} find v({node}) at={at:.0f}p")
    return lines


def code_measure(node, cycle):
    return f"code_{node.split('.')[-1]}_{cycle}"


def held_codes(log_text, vdd):
    """(band, coarse, fine) in the analog part at the end of each of CODE_CYCLES, from the deck's measures.

    coarse comes from the one leaf enable that is high, which must sit in the one group enabled.
    """
    values = kit.measures(log_text)
    found = []
    for cycle in CODE_CYCLES:
        levels = {}
        for node in CODE_NODES:
            name = code_measure(node, cycle)
            if name not in values:
                raise measure.MeasureError(f"the deck's log holds no {name}")
            levels[node.split(".")[-1]] = values[name] > vdd / 2
        fine = sum(levels[f"f{bit}"] << bit for bit in range(5))
        band = sum(levels[f"b{bit}"] << bit for bit in range(3))
        leaves = [leaf for leaf in range(16) if levels[f"k{leaf}"]]
        groups = [group for group in range(4) if levels[f"g{group}"]]
        if len(leaves) != 1 or groups != [leaves[0] >> 2]:
            raise measure.MeasureError(f"reference cycle {cycle}: leaf enables {leaves} and group enables {groups} "
                                       f"select no single tap")
        found.append((band, from_gray(leaves[0]), fine))
    return found


def from_gray(code):
    binary = 0
    while code:
        binary ^= code
        code >>= 1
    return binary


def deck(setting, cycles, frequency_mhz=core.FREQUENCY_MHZ, title="burtap closed loop", preset=None):
    vdd = setting.vdd
    period = core.period_ps(frequency_mhz)
    bridged = [f"{name}_logic" for name in FROM_LOGIC]
    lines = [f"* {title} at {frequency_mhz:g} MHz", setting.includes(["dline", "path", "burtap_core"]),
             OPTIONS, core.supply(), core.reference(frequency_mhz),
             "xcore ext_clk rx_clk clk360 early clk_logic line_long b0 b1 b2 fn0 fn1 fn2 fn3 fn4 sn0 sn1 sn2 sn3 "
             "apply_req mon_en mon_pulse vdd 0 burtap_core",
             # monitor idle, its XOR disabled; the averager, ladder and comparator behind it do not act in the loop
             core.bit_pwl("mon_en", "mon_en", [(0, 0)]),
             "",
             "* loop logic",
             f'.model logic d_cosim simulation="ivlng" sim_args=["burtap_cosim.vvp" "+schedule+schedule.txt" '
             f'"+log+logic.log"] delay=10p',
             f".model to_logic adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p",
             f".model to_analog dac_bridge out_low=0 out_high={vdd:.4f} t_rise=60p t_fall=60p",
             f"ato_logic [{' '.join(TO_LOGIC)}] [{' '.join('d_' + name for name in TO_LOGIC)}] to_logic",
             f"alogic [{' '.join('d_' + name for name in TO_LOGIC)}] [{' '.join('d_' + name for name in FROM_LOGIC)}] logic",
             f"afrom_logic [{' '.join('d_' + name for name in FROM_LOGIC)}] [{' '.join(bridged)}] to_analog"]
    # the logic's output cells
    for name in FROM_LOGIC:
        target = name if name != "lock" else "lock_out"
        lines.append(f"xcell_{name} {target} {name}_logic vdd 0 sg13g2_buf_1")
    # only the written vectors and the code nodes read at the start are kept
    saved = ["rx_clk", "clk360"]
    if preset is not None:
        lines += preset_lines(preset, vdd, period)
        saved += CODE_NODES
    lines += [f".save {' '.join(f'v({node})' for node in saved)}",
              f".tran 2p {cycles * period:.0f}p 0 {MAX_STEP_PS}p",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata loop.txt v(rx_clk) v(clk360)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", period


def run(setting, schedule, cycles, name="loop", frequency_mhz=core.FREQUENCY_MHZ, minutes=60):
    """Run the deck with the schedule; return the edges, the phase errors and the logic log.

    The schedule's first line must be a preset for cycle 0, which the wrapper puts in place at reset. The
    run fails unless the analog part holds its codes at the end of the first reference cycles.
    """
    preset = first_preset(schedule)
    compile_logic(setting.folder)
    (setting.folder / "schedule.txt").write_text(schedule)
    text, period = deck(setting, cycles, frequency_mhz, preset=preset)
    log_text = setting.run(text, name, minutes)
    held = held_codes(log_text, setting.vdd)
    print(f"# codes in the analog part at the end of reference cycles {' and '.join(map(str, CODE_CYCLES))}: "
          f"{', '.join(' '.join(map(str, codes)) for codes in held)} (band, coarse, fine); "
          f"preset {' '.join(map(str, preset))}")
    if any(codes != preset for codes in held):
        raise measure.MeasureError(f"the analog part does not hold the preset {preset} from the first "
                                   f"reference cycles: {held}")
    return load(setting, period)


def first_preset(schedule):
    """(band, coarse, fine) of the preset the schedule puts in place at reset."""
    lines = [line.split() for line in schedule.splitlines() if line.split() and not line.startswith("#")]
    if not lines or lines[0][:2] != ["0", "preset"] or len(lines[0]) != 6:
        raise ValueError(f"the schedule must begin with a preset for cycle 0, got {schedule.splitlines()[:1]}")
    return tuple(int(word) for word in lines[0][2:5])


def judged_edges(rx, out, period, start):
    """CLK360 edges from start on, up to the RX_CLK edge two from the end, and their phase errors.

    Edges before start, such as those of the receiver settling at the start of a run, are not paired.
    """
    rx = np.asarray(rx, dtype=float)
    out = np.asarray(out, dtype=float)
    if rx.size < 3 or rx[-2] <= start:
        raise measure.MeasureError(f"no RX_CLK edges after {start} ps to judge CLK360 by")
    out = out[(out >= start) & (out < rx[-2])]
    return out, measure.phase_errors(out, rx, period)


def load(setting, period=core.period_ps()):
    """Edges, phase errors and the logic log of the deck last run in the setting's folder.

    CLK360 edges are judged from a period before the logic edge that takes the first preset, from which
    the loop tracks, so that the edge sampled as it is taken is among them.
    """
    time, columns = measure.load_wrdata(setting.folder / "loop.txt", ["v(rx_clk)", "v(clk360)"])
    columns = {"rx_clk": columns["v(rx_clk)"], "clk360": columns["v(clk360)"]}
    vdd = setting.vdd
    rx = measure.crossings(time, columns["rx_clk"], vdd / 2, "rise", 0.02 * vdd)
    out = measure.crossings(time, columns["clk360"], vdd / 2, "rise", 0.02 * vdd)
    log = logiclog.read(setting.folder / "logic.log")
    taken = logiclog.preset_taken(log)
    out, errors = judged_edges(rx, out, period, log.column("time_ps")[taken] - period)
    return Run(period, time, columns, rx, out, errors, log, taken)


class Run:
    def __init__(self, period, time, columns, rx, out, errors, log, taken):
        self.period, self.time, self.columns = period, time, columns
        self.rx, self.out, self.errors, self.log = rx, out, errors, log
        self.taken = taken

    @property
    def taken_ps(self):
        """Time of the logic edge that takes the first preset."""
        return float(self.log.column("time_ps")[self.taken])

    def cycle_of(self, time_ps):
        return int(np.searchsorted(self.rx, time_ps))
