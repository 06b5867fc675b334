"""Debugging deck: the loop logic in d_cosim around a behavioural plant.

This deck exists to debug the logic, the schedule and the measurements before
transistors run. It never gives a sign-off figure.

    python3 -m benches.behavioural.run [--cycles N] [--path PS] [--tau PS] [--step PS]
"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from burtap import kit, logiclog, measure
from benches import core

ROOT = kit.ROOT
SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches/cosim/burtap_cosim.sv",
                                                   ROOT / "benches/behavioural/plant.sv",
                                                   ROOT / "benches/behavioural/behavioural_top.sv"]
VDD = 1.2


def compile_logic(folder):
    target = folder / "burtap_behavioural.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "burtap_behavioural", "-o", str(target), *map(str, SOURCES)],
                   check=True)
    return target.name


def deck(arguments, period):
    stop = arguments.cycles * period
    plusargs = f'"+path+{arguments.path}" "+tau+{arguments.tau}" "+step+{arguments.step}"'
    return f"""* burtap behavioural loop, debugging aid
.model logic d_cosim simulation="ivlng" sim_args=["burtap_behavioural.vvp" "+schedule+schedule.txt" "+log+logic.log" {plusargs}] delay=1p
.model to_logic adc_bridge in_low={0.5 * VDD} in_high={0.5 * VDD} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={VDD} t_rise=30p t_fall=30p
vrx rx_clk 0 pulse(0 {VDD} 200p 50p 50p {period / 2 - 50:.3f}p {period:.3f}p)
vtie tie 0 0
arx [rx_clk tie tie tie] [d_rx d_c360_in d_early_in d_logic_in] to_logic
alogic [d_rx d_c360_in d_early_in d_logic_in] [d_clk360 d_early d_clk_logic fn4 fn3 fn2 fn1 fn0 sn3 sn2 sn1 sn0 apply band2 band1 band0 lock] logic
aout [d_clk360 d_early d_clk_logic] [clk360 early clk_logic] to_analog
rclk360 clk360 0 1meg
rearly early 0 1meg
rlogic clk_logic 0 1meg
.option method=trap
.control
tran 5p {stop:.0f}p 0 20p
wrdata waves.txt v(rx_clk) v(clk360)
quit
.endc
.end
"""


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=300)
    parser.add_argument("--path", type=float, default=300.0)
    parser.add_argument("--tau", type=float, default=130.0)
    parser.add_argument("--step", type=float, default=9.0)
    parser.add_argument("--preset-offset", type=int, default=-2)
    arguments = parser.parse_args(argv)

    period = core.period_ps()
    folder = ROOT / "build" / "behavioural"
    folder.mkdir(parents=True, exist_ok=True)
    compile_logic(folder)

    # lock point of the ideal plant
    # lock point of the ideal plant, fine code kept in the middle of the range
    wanted = period - arguments.path
    coarse = int(round((wanted - 16 * arguments.step) / arguments.tau)) - 1
    fine = round((wanted - (coarse + 1) * arguments.tau) / arguments.step)
    ratio = round(arguments.tau / arguments.step)
    start = fine + arguments.preset_offset
    step_cycle = int(arguments.cycles / 4 * 0.6)
    (folder / "schedule.txt").write_text(f"4 preset 0 {coarse} {start} {ratio}\n{step_cycle // 1} step 8 up\n")

    kit.run(deck(arguments, period), folder, "loop", minutes=10)
    log = logiclog.read(folder / "logic.log")
    time, columns = measure.load_wrdata(folder / "waves.txt", ["rx_clk", "clk360"])
    rx = measure.crossings(time, columns["rx_clk"], VDD / 2, "rise", 0.02 * VDD)
    out = measure.crossings(time, columns["clk360"], VDD / 2, "rise", 0.02 * VDD)
    out = out[(out > rx[1]) & (out < rx[-2])]
    step_time = log.event_time("step")
    times, position = log.position(ratio)
    start = logiclog.dither_start(times, position, log.event_time("preset"))
    spe = measure.static_phase_error(out[out < step_time], rx, times, position, period, start=start)
    errors = measure.phase_errors(out, rx, period)
    print(f"lock point coarse {coarse} fine {fine}, preset fine {start}, ratio {ratio}")
    print(f"spe_ps = {spe.mean:.2f}")
    print(f"dither_pp_ps = {spe.dither_pp:.2f}")
    print(f"spe_cycles = {spe.cycles}")
    locked_phase = float(np.mean(errors[(out > step_time - spe.cycles * period) & (out < step_time)]))
    print(f"recovery_cycles = {measure.recovery_cycles(out, errors, step_time, locked_phase, arguments.step)}")
    print(f"lock_at_end = {log.column('lock')[-1]}")


if __name__ == "__main__":
    main(sys.argv[1:])
