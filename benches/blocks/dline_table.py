"""Writes dline.sp, the tap times of every band: python3 benches/blocks/dline_table.py > benches/blocks/dline.sp"""

FREQUENCY_MHZ = 533.0
BANDS = 8
TAPS = 16

# The fourth edge is read, once the receiver's input coupling has settled. Edges are counted from the
# start on RX_CLK and on each tap alike, so a tap that lies more than a period down the line still
# pairs with its own RX_CLK edge.
EDGE = 4


def main():
    period = 1e6 / FREQUENCY_MHZ
    stop = 200.0 + (EDGE + 5) * period
    lines = [
        "* dline: RX_CLK to every tap in all eight bands, rising edges, 533 MHz",
        "* Written by benches/blocks/dline_table.py; change that script and run it again rather than this deck.",
        "* Each band has its own receiver and line, so every band code is static. RX_CLK carries its wire",
        "* and the line, and each tap its tap buffer and the buffer's wire. The detector, divider and",
        "* monitor on RX_CLK and the multiplexer behind the buffers are left out.",
        "",
        "vsupply vdd 0 {vdd}",
    ]
    for band in range(BANDS):
        bits = " ".join("vdd" if band >> bit & 1 else "0" for bit in range(3))
        taps = " ".join(f"tap{band}_{k}" for k in range(1, TAPS + 1))
        lines += [
            "",
            f"* band {band}",
            f"vref{band} ref{band} 0 pulse(0 {{vdd}} 200p 150p 150p {period / 2 - 150:.2f}p {period:.2f}p)",
            f"rref{band} ref{band} ext_clk{band} 50",
            f"xrx{band} ext_clk{band} rx_clk{band} vdd 0 rx",
            f"xwire_rx{band} rx_clk{band} 0 cparasitic c=30f",
            f"xline{band} rx_clk{band} {taps}",
            f"+ {bits} vdd 0 dline",
        ]
        for k in range(1, TAPS + 1):
            lines.append(f"xtapbuf{band}_{k} tap{band}_{k} tb{band}_{k} vdd 0 tapbuf")
            lines.append(f"xwire_tb{band}_{k} tb{band}_{k} 0 cparasitic c=8f")
    lines += [
        "",
        ".option klu method=trap",
        f".tran 2p {stop:.0f}p 0 10p",
        "",
        "* RX_CLK to each tap, s",
    ]
    for band in range(BANDS):
        for k in range(1, TAPS + 1):
            lines.append(f".meas tran b{band}_tap{k:02d} trig v(rx_clk{band}) val={{vdd/2}} rise={EDGE} "
                         f"targ v(tap{band}_{k}) val={{vdd/2}} rise={EDGE}")
    lines.append(".end")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
