"""Writes fine.sp, the fine cell's step table: python3 benches/blocks/fine_table.py > benches/blocks/fine.sp"""

FREQUENCY_MHZ = 533.0
WARMUP = 8
HOLD = 2
CODES = 32
EDGE_PS = 40.0

# The code changes this far into the cycle, after the CLK360 rising edge as retime's register does it
CHANGE = 0.55


def main():
    period = 1e6 / FREQUENCY_MHZ
    first = 200.0 + (WARMUP + CHANGE) * period
    lines = [
        "* fine cell and DAC: MUXOUT to CLK360 delay of both edges and VFINE at all 32 codes, 533 MHz",
        "* Written by benches/blocks/fine_table.py; change that script and run it again rather than this deck.",
        "",
        "vsupply vdd 0 {vdd}",
        "vdac_meter vdd vdd_dac 0",
        "",
        "* tap edge from a 50 ohm source with 150 ps edges, through a tap buffer and its wire",
        f"vclk clk_source 0 pulse(0 {{vdd}} 200p 150p 150p {period / 2 - 150:.2f}p {period:.2f}p)",
        "rclk clk_source tap 50",
        "xtapbuf tap tb vdd 0 tapbuf",
        "xwire_tb tb 0 cparasitic c=8f",
        "xidle vdd idle vdd 0 tapbuf",
        "",
        "* multiplexer on input 1 (leaf enable K0, group enable G0), enables from kit buffers",
        "vk_high k_high 0 {vdd}",
        "vk_low k_low 0 0",
        "xk0_buffer k0 k_high vdd 0 sg13g2_buf_1",
        "xg0_buffer g0 k_high vdd 0 sg13g2_buf_1",
        "xk_low_buffer k_off k_low vdd 0 sg13g2_buf_1",
        "xmux tb idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle",
        "+ k0 k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off",
        "+ g0 k_off k_off k_off muxout vdd 0 mux16",
        "xwire_muxout muxout 0 cparasitic c=2f",
        "",
        "* fine cell and DAC, code bits from kit buffers as retime's registers drive them",
        "xfine muxout vfine clk360 vdd 0 fine",
        "xdac f0 f1 f2 f3 f4 vfine vdd_dac 0 dac",
        "xwire_vfine vfine 0 cparasitic c=6f",
    ]
    # each bit of a count that steps every HOLD periods is a square wave
    for bit in range(5):
        start = first + (2 ** bit - 1) * HOLD * period
        width = 2 ** bit * HOLD * period
        lines.append(f"vf{bit} f{bit}_source 0 pulse(0 {{vdd}} {start:.2f}p {EDGE_PS:g}p {EDGE_PS:g}p "
                     f"{width - EDGE_PS:.2f}p {2 * width:.2f}p)")
        lines.append(f"xf{bit}_buffer f{bit} f{bit}_source vdd 0 sg13g2_buf_1")
        lines.append(f"xwire_f{bit} f{bit} 0 cparasitic c=6f")
    lines += [
        "",
        "* CLK360 loads: detector, retime, monitor XOR and the wire to them",
        "xwire_clk360 clk360 0 cparasitic c=20f",
        "xbbpd tap clk360 early vdd 0 bbpd",
        "xmonxor tap clk360 mon_en mon_pulse vdd 0 mon_xor",
        "vmon_en mon_en 0 0",
        "xretime apply fn fn fn fn fn fn fn fn fn clk360 muxout rf0 rf1 rf2 rf3 rf4",
        "+ rk0 rk1 rk2 rk3 rk4 rk5 rk6 rk7 rk8 rk9 rk10 rk11 rk12 rk13 rk14 rk15 rg0 rg1 rg2 rg3 vdd 0 retime",
        "vapply apply 0 0",
        "vfn fn 0 0",
        "",
        f".tran 2p {200 + (WARMUP + HOLD * (CODES - 1) + 1) * period:.0f}p 0 10p",
        "",
        "* delays, taken on the last rising MUXOUT edge of each code and the falling edge before it",
    ]
    for code in range(CODES):
        cycle = WARMUP + HOLD * code
        start = 200.0 + (cycle - 0.05) * period
        for name, edge, offset in (("rise", "rise", 0.0), ("fall", "fall", -period / 2)):
            at = start + offset
            lines.append(f".meas tran {name}_c{code:02d} trig v(muxout) val={{vdd/2}} {edge}=1 td={at:.1f}p "
                         f"targ v(clk360) val={{vdd/2}} {edge}=1 td={at:.1f}p")
    lines += ["", "* VFINE, mean over the last whole cycle of each code"]
    for code in range(CODES):
        end = 200.0 + (WARMUP + CHANGE + HOLD * code) * period
        lines.append(f".meas tran vfine_c{code:02d} avg v(vfine) from={end - 1.1 * period:.1f}p "
                     f"to={end - 0.1 * period:.1f}p")
    lines += ["", "* step table, ps"]
    for name in ("rise", "fall"):
        for code in range(1, CODES):
            lines.append(f".meas tran {name}_step{code:02d} param='({name}_c{code:02d}-{name}_c{code - 1:02d})*1e12'")
    lines += ["", "* summary, ps"]
    for name in ("rise", "fall"):
        steps = [f"{name}_step{code:02d}" for code in range(1, CODES)]
        lines.append(f".meas tran {name}_range param='({name}_c{CODES - 1:02d}-{name}_c00)*1e12'")
        lines.append(f".meas tran {name}_step_max param='{nested('max', steps)}'")
        lines.append(f".meas tran {name}_step_min param='{nested('min', steps)}'")
    skews = [f"(rise_c{code:02d}-fall_c{code:02d})" for code in range(CODES)]
    lines.append(f".meas tran rise_fall_max param='{nested('max', [f'abs{skew}' for skew in skews])}*1e12'")
    lines.append(f".meas tran rise_fall_spread param='({nested('max', skews)}-{nested('min', skews)})*1e12'")
    lines.append(f".meas tran dac_current avg i(vdac_meter) from={200 + WARMUP * period:.0f}p to={200 + (WARMUP + 8) * period:.0f}p")
    lines.append(".meas tran dac_mw param='dac_current*vdd*1e3'")
    lines.append(".end")
    print("\n".join(wrap(line) for line in lines))


def nested(function, terms):
    text = terms[-1]
    for term in reversed(terms[:-1]):
        text = f"{function}({term},{text})"
    return text


def wrap(line, width=100):
    """ngspice continuation lines, so no deck line runs on for a screen."""
    if len(line) <= width or not line.startswith(".meas"):
        return line
    parts, rest = [], line
    while len(rest) > width:
        cut = max(rest.rfind(",", 0, width), rest.rfind(" ", 0, width))
        parts.append(rest[:cut + 1])
        rest = "+ " + rest[cut + 1:]
    return "\n".join(parts + [rest])


if __name__ == "__main__":
    main()
