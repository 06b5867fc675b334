"""Select window bench: retime's t_s on a swap up and a swap down at 480 and 600 MHz.

    python3 -m benches.retime [CORNER]
"""

import argparse
import math
import sys

from burtap import bench, kit, measure

CELLS = ["rx", "dstage", "tapbuf", "bandchk", "mux16", "retime", "fine", "dac", "bbpd", "div4", "mon_xor"]
DECKS = ["retime_up_480", "retime_down_480", "retime_up_600", "retime_down_600"]
PARENTS = ["dline", "path", "burtap_core"]
FIGURES = ("t_s_ps", "window_low_ps", "window_high_ps", "margin_low_ps", "margin_high_ps")


def deck_text(setting, name):
    """A block deck with the bench's header and netlist in place of the block runner's includes."""
    title, _, body = (kit.ROOT / "benches" / "blocks" / f"{name}.sp").read_text().partition("\n")
    return f"{title}\n{setting.includes(PARENTS)}{body}"


def deck_figures(text, name):
    """t_s, the two ends of its window and the margins of every enable that moves, from one deck's log.

    Fails on a missing, repeated or non-finite value.
    """
    found = {}
    for figure in FIGURES:
        values = measure_lines(text, figure)
        if len(values) != 1:
            raise measure.MeasureError(f"{name}: {len(values)} values of {figure} in the log, expected one")
        try:
            value = float(values[0])
        except ValueError:
            raise measure.MeasureError(f"{name}: {figure} is not a number: {values[0]!r}") from None
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name}: {figure} is {value}")
        found[figure] = value
    if found["window_low_ps"] >= found["window_high_ps"]:
        raise measure.MeasureError(f"{name}: the window {found['window_low_ps']:.1f} to "
                                   f"{found['window_high_ps']:.1f} ps is empty")
    return found


def measure_lines(text, figure):
    """Every value printed as `figure = value` in a log."""
    values = []
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip().lower() == figure:
            values.append(value.strip())
    return values


def margins(figures):
    """Distance of t_s to the near and the far end of its window, ps; negative outside the window."""
    return figures["t_s_ps"] - figures["window_low_ps"], figures["window_high_ps"] - figures["t_s_ps"]


def t_s_margin(results):
    """The least distance of t_s to either end of its window over every deck, and the deck that holds it."""
    if not results:
        raise measure.MeasureError("no retime deck ran")
    worst = min(results, key=lambda name: min(margins(results[name])))
    return min(margins(results[worst])), worst


def window_margin(results):
    """The least margin of any enable that moves, the new leaf's (t_s) among them, over every deck.

    The decks hold every enable that moves to t_s's window, and a group enable can move a few ps
    before or after t_s, so this is at most the margin of t_s itself.
    """
    if not results:
        raise measure.MeasureError("no retime deck ran")
    worst = min(results, key=lambda name: min(results[name]["margin_low_ps"], results[name]["margin_high_ps"]))
    return min(results[worst]["margin_low_ps"], results[worst]["margin_high_ps"]), worst


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?")
    arguments = parser.parse_args(argv)
    setting = bench.Setting("retime", CELLS, [arguments.corner] if arguments.corner else [])

    results = {}
    for name in DECKS:
        log = setting.run(deck_text(setting, name), name)
        results[name] = deck_figures(log, name)
        low, high = margins(results[name])
        print(f"# {name}: t_s {results[name]['t_s_ps']:.1f} ps in {results[name]['window_low_ps']:.1f} to "
              f"{results[name]['window_high_ps']:.1f} ps, {low:.1f} ps from the start and {high:.1f} from the end")
    margin, worst = window_margin(results)
    print(f"# least margin of a moving enable in {worst}")
    bench.report({"window_margin_ps": margin, "t_s_margin_ps": t_s_margin(results)[0],
                  "cpu_minutes": bench.cpu_minutes()})


if __name__ == "__main__":
    main(sys.argv[1:])
