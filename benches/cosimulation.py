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


def compile_logic(folder):
    """Build the logic for d_cosim in the run folder; ngspice lowers the case of the path, so it stays relative."""
    target = folder / "burtap_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "burtap_cosim", "-o", str(target), *map(str, LOGIC_SOURCES)],
                   check=True, capture_output=True, text=True)
    return target.name


def deck(setting, cycles, frequency_mhz=core.FREQUENCY_MHZ, title="burtap closed loop"):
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
    # only the written vectors are kept, which holds a long run to a few megabytes
    lines += [".save v(rx_clk) v(clk360)", f".tran 2p {cycles * period:.0f}p 0 {MAX_STEP_PS}p",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata loop.txt v(rx_clk) v(clk360)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", period


def run(setting, schedule, cycles, name="loop", frequency_mhz=core.FREQUENCY_MHZ, minutes=60):
    """Run the deck with the schedule; return the edges, the phase errors and the logic log."""
    compile_logic(setting.folder)
    (setting.folder / "schedule.txt").write_text(schedule)
    text, period = deck(setting, cycles, frequency_mhz)
    setting.run(text, name, minutes)
    return load(setting, period)


def load(setting, period=core.period_ps()):
    """Edges, phase errors and the logic log of the deck last run in the setting's folder."""
    time, columns = measure.load_wrdata(setting.folder / "loop.txt", ["v(rx_clk)", "v(clk360)"])
    columns = {"rx_clk": columns["v(rx_clk)"], "clk360": columns["v(clk360)"]}
    vdd = setting.vdd
    rx = measure.crossings(time, columns["rx_clk"], vdd / 2, "rise", 0.02 * vdd)
    out = measure.crossings(time, columns["clk360"], vdd / 2, "rise", 0.02 * vdd)
    out = out[(out > rx[2]) & (out < rx[-2])]
    log = logiclog.read(setting.folder / "logic.log")
    return Run(period, time, columns, rx, out, measure.phase_errors(out, rx, period), log)


class Run:
    def __init__(self, period, time, columns, rx, out, errors, log):
        self.period, self.time, self.columns = period, time, columns
        self.rx, self.out, self.errors, self.log = rx, out, errors, log

    def cycle_of(self, time_ps):
        return int(np.searchsorted(self.rx, time_ps))
