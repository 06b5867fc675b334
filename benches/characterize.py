"""Short tap and fine runs of the delay path, for the line bench and the swap presets."""

from dataclasses import dataclass

import numpy as np

from burtap import measure
from benches import core

# Tap and path delays settle within two cycles of the start. They alternate by about 0.3 ps with the
# divider's phase, so the warm-up only ever moves in steps of four cycles.
WARMUP_CYCLES = 2
CYCLES_PER_SETTING = 3
BANDS = 8
CODES = 32
# The wavefront a band is read on leaves about 1.3T after its code changes and must reach TAP16 before the
# next band is set, which bands 4 to 6 at ss do only after 3T. The last band runs on to the end of the run.
# A process without a row takes the slow one.
BAND_HOLD_CYCLES = {"tt": (3,) * BANDS, "ss": (3, 3, 3, 3, 4, 4, 4, 3), "ff": (3,) * BANDS}
# Against 10 ps, a 20 ps maximum step on the fine sweep moved the fine delays by at most 0.5 ps and one step
# by 0.6 ps, and took 41% off the run (tt, mux16 and fine extracted, `signoff sim signoff/burtap.toml line
# --corner tt`). The band sweep keeps 10 ps.
FINE_MAX_STEP_PS = 20
# KLU gives the same figures as the default solver to 0.001 ps on the line bench at ss, takes the
# operating point in a quarter of its time and the transient in about nine tenths.
KLU_OPTIONS = ".option method=trap klu"

# LINE_LONG switches at this share of the period, so the band search stops on
# the first band at least this long
BAND_THRESHOLD = 1.067

# retime's registered leaf and group enables
SELECT = [f"k{leaf}" for leaf in range(16)] + [f"g{group}" for group in range(4)]

# nodes a run saves and writes, by what its bench reads
TAPS = [f"tap{k}" for k in range(1, 17)]
WRITTEN = ["rx_clk", "clk360", "line_long"] + TAPS
BAND_WRITTEN = ["rx_clk", "line_long"] + TAPS
FINE_WRITTEN = ["rx_clk", "clk360"] + TAPS


def path_deck(setting, frequency_mhz, schedule_band, schedule_select, schedule_fine, stop_ps, max_step_ps,
              options, probes=(), divider=True, supplies=None, written=WRITTEN):
    """The receiver, line, tap buffers, multiplexer, fine cell and DAC with their real loads.

    The codes come from kit buffers, as retime's register outputs drive them. retime
    itself is left out, and a kit clock gate on CLK360 and a kit inverter on MUXOUT
    stand in for its inputs there. They are lighter than retime's own gates, about
    3.1 against 4.1 um of gate width on CLK360 and 1.9 against 3.8 um on MUXOUT.

    The run saves and writes the nodes in written and then probes, further nodes such as those inside
    the path. divider=False leaves div4 off RX_CLK.
    supplies, if given, is (source lines, path supply node, DAC supply node); the receiver,
    the loads and the code buffers stay on vdd.
    """
    period = core.period_ps(frequency_mhz)
    taps = " ".join(TAPS)
    saved = " ".join(f"v({name})" for name in list(written) + list(probes))
    sources, path_supply, dac_supply = supplies or ("", "vdd", "vdd")
    lines = [f"* burtap delay path at {frequency_mhz:g} MHz", setting.includes(["dline", "path"]),
             options, core.supply() + sources, core.reference(frequency_mhz),
             "xrx ext_clk rx_clk vdd 0 rx",
             f"xpath rx_clk {taps} {' '.join(SELECT)} f0 f1 f2 f3 f4 b0 b1 b2 muxout clk360 "
             f"{path_supply} {dac_supply} 0 path"]
    # the top-level wires as burtap_core draws them
    lines += ["xwire_rx rx_clk 0 cparasitic c=30f", "xwire_clk360 clk360 0 cparasitic c=20f"]
    lines += [f"xwire_{name} {name} 0 cparasitic c=6f" for name in SELECT + ["f0", "f1", "f2", "f3", "f4"]]
    lines += ["xbandchk tap1 tap10 tap16 line_long vdd 0 bandchk",
              "xbbpd rx_clk clk360 early vdd 0 bbpd",
              "xdiv rx_clk clk_logic vdd 0 div4" if divider else "* div4 left off",
              "xmonitor rx_clk clk360 mon_en mon_pulse vdd 0 mon_xor",
              "xretime_clock gclk clk360 vss_tie vdd 0 sg13g2_lgcp_1",
              "xretime_select clk_s muxout vdd 0 sg13g2_inv_1",
              "vss_tie vss_tie 0 0",
              core.bit_pwl("mon_en", "mon_en", [(0, 0)]),
              core.code_bits("b", schedule_band, 3),
              core.select_enables(schedule_select),
              core.code_bits("f", schedule_fine, 5),
              f".save {saved}",
              f".tran 2p {stop_ps:.0f}p 0 {max_step_ps}p",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata path.txt {saved}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", period


@dataclass
class PathTables:
    period: float
    band_delays: np.ndarray        # RX_CLK to TAP16, ps, per band
    band_taps: np.ndarray          # RX_CLK to TAPk, ps, per band and tap
    line_long: np.ndarray          # bandchk output per band, 0 or 1
    band: int                      # band the search would pick
    select: int                    # coarse code held during the fine run
    fine_codes: np.ndarray
    fine_path: np.ndarray          # RX_CLK to CLK360 at each fine code, ps
    fine_path_fall: np.ndarray     # the same for falling edges

    @property
    def fine_delays(self):
        return self.fine_path - self.fine_path[0]

    def path_at_code0(self):
        """RX_CLK to CLK360 through every tap at fine code 0, from one measured tap and the tap times."""
        taps = self.band_taps[self.band]
        return self.fine_path[0] + taps - taps[self.select]

    def coarse_step(self, coarse):
        taps = self.band_taps[self.band]
        return float(taps[min(coarse + 1, 15)] - taps[min(coarse, 14)])

    def rise_fall_ps(self):
        """Worst difference of the rising and falling path delays over the fine codes."""
        return float(np.max(np.abs(self.fine_path - self.fine_path_fall)))

    def mean_fine_step(self):
        return float((self.fine_path[-1] - self.fine_path[0]) / (self.fine_codes[-1] - self.fine_codes[0]))

    def ratio(self, coarse):
        return int(round(self.coarse_step(coarse) / self.mean_fine_step()))

    def calibrated_ratio(self, coarse, fine):
        """R as calibration finds it in lock at (coarse, fine): the window of fine codes that matches the
        neighbouring tap, upward where the range reaches and downward otherwise."""
        step = self.coarse_step(coarse)
        fine = int(round(fine))
        delays = np.interp(np.arange(32), self.fine_codes, self.fine_delays)
        if delays[-1] - delays[fine] >= step:
            return int(np.argmin(np.abs(delays - delays[fine] - step))) - fine
        return fine - int(np.argmin(np.abs(delays[fine] - delays - step)))

    def fine_at(self, wanted_delay):
        """Fine code, as a real number, that adds wanted_delay over code 0."""
        return float(np.interp(wanted_delay, self.fine_delays, self.fine_codes))

    def locks(self):
        """(coarse, fine) for every tap whose lock at one period falls inside the fine range."""
        found = []
        for coarse, base in enumerate(self.path_at_code0()):
            wanted = self.period - base
            if 0 <= wanted <= self.fine_delays[-1]:
                found.append((coarse, self.fine_at(wanted)))
        return found


def _edge_after(edges, time):
    later = edges[edges > time]
    if later.size == 0:
        raise measure.MeasureError(f"no edge after {time:.0f} ps")
    return float(later[0])


def _tap_times(time, columns, rx_edge, vdd):
    """RX_CLK to each tap, following the edge down the line so that taps past one period pair up."""
    times, last = [], rx_edge
    for k in range(1, 17):
        edges = measure.crossings(time, columns[f"tap{k}"], vdd / 2, "rise", 0.02 * vdd)
        last = _edge_after(edges, last)
        times.append(last - rx_edge)
    return np.array(times)


def _run(setting, name, frequency_mhz, band_schedule, select_schedule, fine_schedule, stop, max_step_ps,
         options, probes=(), supplies=None, written=WRITTEN):
    text, period = path_deck(setting, frequency_mhz, band_schedule, select_schedule, fine_schedule, stop,
                             max_step_ps, options, probes=probes, supplies=supplies, written=written)
    setting.run(text, name)
    names = list(written) + list(probes)
    time, columns = measure.load_wrdata(setting.folder / "path.txt", [f"v({name})" for name in names])
    columns = {name: columns[f"v({name})"] for name in names}
    (setting.folder / "path.txt").rename(setting.folder / f"{name}.txt")
    rx = measure.crossings(time, columns["rx_clk"], setting.vdd / 2, "rise", 0.02 * setting.vdd)
    return period, time, columns, rx


def characterize(setting, frequency_mhz=core.FREQUENCY_MHZ, codes=None, select=None, max_step_ps=10,
                 options=".option method=trap", fine_max_step_ps=FINE_MAX_STEP_PS):
    """Band sweep at fine code 0, then a fine sweep at the band the search would pick."""
    codes = np.arange(CODES) if codes is None else np.asarray(codes)
    period = core.period_ps(frequency_mhz)
    hold = CYCLES_PER_SETTING * period
    start = WARMUP_CYCLES * period

    # band sweep
    select = 9 if select is None else select
    holds = BAND_HOLD_CYCLES.get(setting.corner.process, BAND_HOLD_CYCLES["ss"])
    changes = start + period * np.concatenate([[0], np.cumsum(holds)])
    bands = [(0, 0)] + [(float(changes[band]), band) for band in range(1, BANDS)]
    stop = changes[-1] + 2 * period
    period, time, columns, rx = _run(setting, "bands", frequency_mhz, bands, [(0, select)], [(0, 0)], stop,
                                     max_step_ps, options, written=BAND_WRITTEN)
    band_taps, line_long = [], []
    for band in range(BANDS):
        edge = _edge_after(rx, changes[band] + 0.5 * period)
        band_taps.append(_tap_times(time, columns, edge, setting.vdd))
        end = changes[band + 1] if band + 1 < BANDS else stop
        if edge + band_taps[-1][-1] > end:
            raise measure.MeasureError(f"band {band} reaches TAP16 at {edge + band_taps[-1][-1]:.0f} ps, after "
                                       f"{end:.0f} ps where the next band is set or the run ends")
        sample = np.searchsorted(time, changes[band + 1] - 0.1 * period)
        line_long.append(int(columns["line_long"][min(sample, len(time) - 1)] > setting.vdd / 2))
    band_taps = np.array(band_taps)
    band_delays = band_taps[:, 15]
    long_enough = np.flatnonzero(band_delays >= BAND_THRESHOLD * period)
    if long_enough.size == 0:
        raise measure.MeasureError(f"no band reaches {BAND_THRESHOLD}T; longest {band_delays.max():.0f} ps")
    band = int(long_enough[0])

    # fine sweep
    fine = [(0, int(codes[0]))] + [(start + index * hold, int(code)) for index, code in enumerate(codes) if index]
    stop = start + len(codes) * hold + 2 * period
    period, time, columns, rx = _run(setting, "fine", frequency_mhz, [(0, band)], [(0, select)], fine, stop,
                                     fine_max_step_ps, options, written=FINE_WRITTEN)
    out = measure.crossings(time, columns["clk360"], setting.vdd / 2, "rise", 0.02 * setting.vdd)
    out_fall = measure.crossings(time, columns["clk360"], setting.vdd / 2, "fall", 0.02 * setting.vdd)
    rx_fall = measure.crossings(time, columns["rx_clk"], setting.vdd / 2, "fall", 0.02 * setting.vdd)
    fine_path, fine_path_fall = [], []
    for index in range(len(codes)):
        edge = _edge_after(rx, start + index * hold + 0.5 * period)
        tap_edge = edge + _tap_times(time, columns, edge, setting.vdd)[select]
        fine_path.append(_edge_after(out, tap_edge) - edge)

        # the falling edge that travels with this rising one lies near the same delay
        fall = _edge_after(rx_fall, edge)
        nearest = out_fall[np.argmin(np.abs(out_fall - fall - fine_path[-1]))]
        fine_path_fall.append(float(nearest - fall))
        if index + 1 < len(codes) and max(nearest, edge + fine_path[-1]) > start + (index + 1) * hold:
            raise measure.MeasureError(f"fine code {codes[index]} is read on a CLK360 edge after the next code "
                                       f"is set at {start + (index + 1) * hold:.0f} ps")
    return PathTables(period, band_delays, band_taps, np.array(line_long), band, select, codes,
                      np.array(fine_path), np.array(fine_path_fall))
