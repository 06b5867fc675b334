"""Band check threshold and alias on the real line, tap buffers and band check."""

import numpy as np

from burtap import measure
from burtap.bench import Setting, report
from benches import core

CELLS = ["dstage", "tapbuf", "bandchk"]

# A band whose threshold period lies inside 480 to 600 MHz at each process corner
BAND = {"tt": 3, "ss": 1, "ff": 6}

START_PERIOD_PS = 1876.0
SETTLE_CYCLES = 4
READ_CYCLES = 4
# The bisection starts from a bracket around the 1.057T to 1.077T that the threshold must meet, and stops
# once the bracket is 0.005T wide, after four or five runs.
SHORT_RATIO = 1.03
LONG_RATIO = 1.11
RESOLUTION_T = 0.005
MAX_STEPS = 6
ALIAS_RATIO = 0.5
SOURCE_OHMS = 200
# KLU leaves the threshold and the alias as the default solver gives them, and runs each sample in 80% of its time
OPTIONS = ".option method=trap klu"
EDGE_PS = 50.0


def deck(setting, period, schedule, stop, source=None, options=".option method=trap"):
    """RX_CLK from a pulse source through a resistor and kit inverters, the line with every tap
    loaded by its tap buffer, and the band code from kit buffers as the logic drives it.

    source, when given, replaces the pulse by another waveform of ref_source, such as a PWL.
    """
    taps = " ".join(f"tap{k}" for k in range(1, 17))
    high = period / 2 - EDGE_PS
    source = source or f"pulse(0 {{vdd}} 100p {EDGE_PS}p {EDGE_PS}p {high:.3f}p {period:.3f}p)"
    lines = [f"* band check at a period of {period:.1f} ps", setting.includes(["dline"]),
             options, core.supply(),
             f"vref ref_source 0 {source}",
             f"rref ref_source ref {SOURCE_OHMS}",
             "xdriver1 ref_b ref vdd 0 sg13g2_inv_1",
             "xdriver2 rx_clk ref_b vdd 0 sg13g2_inv_2",
             f"xline rx_clk {taps} b0 b1 b2 vdd 0 dline",
             "xbandchk tap1 tap10 tap16 line_long vdd 0 bandchk",
             "xlogic line_long_b line_long vdd 0 sg13g2_inv_1",
             core.code_bits("b", schedule, 3)]

    # each tap buffer drives a multiplexer leaf (two 1 um drains) and 20 um of wire
    for k in range(1, 17):
        lines += [f"xtapbuf{k} tap{k} tb{k} vdd 0 tapbuf",
                  f"xleafn{k} tb{k} 0 leaf{k} 0 sg13_lv_nmos w=1u l=0.13u",
                  f"xleafp{k} tb{k} vdd leaf{k} vdd sg13_lv_pmos w=1u l=0.13u",
                  f"xwire{k} tb{k} 0 cparasitic c=4f"]

    names = " ".join(["v(rx_clk)"] + [f"v(tap{k})" for k in range(1, 17)] + ["v(line_long)"])
    lines += [f".save {names}", f".tran 1p {stop:.0f}p 0 10p", ".control", "run", f"wrdata waves.txt {names}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def line_delay(time, waves, vdd, launch_after):
    """D = 16/15 of the TAP1 to TAP16 delay, for the first RX_CLK rising edge after launch_after."""
    band = 0.1 * vdd
    launches = measure.crossings(time, waves["rx_clk"], vdd / 2, "rise", band)
    launches = launches[launches > launch_after]
    if launches.size == 0:
        raise measure.MeasureError(f"no RX_CLK edge after {launch_after:.0f} ps")
    edge = launches[0]
    edges = []
    for k in range(1, 17):
        found = measure.crossings(time, waves[f"tap{k}"], vdd / 2, "rise", band)
        found = found[found > edge]
        if found.size == 0:
            raise measure.MeasureError(f"TAP{k} has no rising edge after {edge:.0f} ps")
        edge = found[0]
        edges.append(edge)
    return 16.0 / 15.0 * (edges[-1] - edges[0])


def line_long(time, values, vdd, stop, period):
    """LINE_LONG over the last fifth of a period before stop, which must sit at a rail."""
    window = (time > stop - 0.2 * period) & (time <= stop)
    if not np.any(window):
        raise measure.MeasureError(f"no samples before {stop:.0f} ps")
    level = float(np.mean(values[window])) / vdd
    if 0.1 < level < 0.9:
        raise measure.MeasureError(f"LINE_LONG sits at {level:.2f} of the supply before {stop:.0f} ps")
    return level > 0.5


def sample(setting, band, period, name, previous=True):
    """Run the line at one period and return (D in ps, LINE_LONG at the end).

    The line first runs at the band below, as in the band search, and then at band.
    Without the band below it starts from rest at band.
    """
    start = SETTLE_CYCLES * period
    if previous and band > 0:
        schedule, stop = [(0, band - 1), (start, band)], start + READ_CYCLES * period
    else:
        schedule, stop = [(0, band)], start
    setting.run(deck(setting, period, schedule, stop, options=OPTIONS), name)
    names = ["rx_clk"] + [f"tap{k}" for k in range(1, 17)] + ["line_long"]
    time, waves = measure.load_wrdata(setting.folder / "waves.txt", names)
    vdd = setting.vdd

    # Switched-off caps take two or three cycles from rest to reach their swing,
    # so the delay is read on a wavefront launched well after the band is set.
    launch = start + period / 2 if schedule[-1][0] > 0 else start / 2
    delay = line_delay(time, waves, vdd, launch)
    return delay, line_long(time, waves["line_long"], vdd, stop, period)


def threshold(setting, delay=None):
    """Band, D/T at which LINE_LONG switches, and 1 if a line shorter than T reads long.

    delay, the band's D from another run, sets the first period tried. Each run reads its own D, which sets
    the next period. Without it a run at START_PERIOD_PS measures it first.
    """
    band = BAND.get(setting.corner.process, 3)
    if delay is None:
        delay, _ = sample(setting, band, START_PERIOD_PS, "start")

    # bisection on D/T, from the band below as in the band search
    low, high = SHORT_RATIO, LONG_RATIO
    visits = []
    while round(high - low, 9) > RESOLUTION_T and len(visits) < MAX_STEPS:
        period = delay / ((low + high) / 2)
        delay, long = sample(setting, band, period, f"step{len(visits)}")
        ratio = delay / period
        visits.append((ratio, long))
        if (long and ratio <= low) or (not long and ratio >= high):
            raise measure.MeasureError(f"LINE_LONG reads {long} at {ratio:.4f}T against the bracket {low:.4f}T to "
                                       f"{high:.4f}T, so it turns more than once")
        if long:
            high = min(high, ratio)
        else:
            low = max(low, ratio)
    if all(long for _, long in visits) or not any(long for _, long in visits):
        raise measure.MeasureError(f"LINE_LONG reads {visits[0][1]} at every D/T from {SHORT_RATIO} to "
                                   f"{LONG_RATIO}, so the threshold is outside")
    if round(high - low, 9) > RESOLUTION_T:
        raise measure.MeasureError(f"the threshold lies between {low:.4f}T and {high:.4f}T after {MAX_STEPS} runs")

    # a line of half a period, as the first band is at the fast corner and 480 MHz
    period = delay / ALIAS_RATIO
    measured, long = sample(setting, band, period, "half", previous=False)
    visits.append((measured / period, long))
    alias = int(any(long for ratio, long in visits if ratio < 1.0))
    return {"band": band, "threshold_t": (low + high) / 2, "alias": alias}


def main():
    report(threshold(Setting("bandchk", CELLS)))


if __name__ == "__main__":
    main()
