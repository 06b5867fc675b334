"""Runs the block testbenches in benches/blocks/ at the corners and prints their measures.

    python3 -m burtap.blocks [--crossings] [--corner NAME ...] [-j N] [DECK ...]

A block deck is a plain ngspice deck: a title line, instances of the cells by
name fed from {vdd}, and `.meas` lines. We add the corner's model header, the
kit's standard cells, every leaf cell and the parent levels after its title.
A line `* corners: ss ff` restricts a deck to those corners. Every `.meas`, every
`meas` of a `.control` section and every scalar it prints must yield a value, or
the run fails.
"""

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import kit

DECKS = kit.ROOT / "benches" / "blocks"
OUT = kit.ROOT / "build" / "blocks"
LEAVES = ["rx", "dstage", "tapbuf", "bandchk", "mux16", "retime", "fine", "dac", "bbpd", "div4",
          "mon_xor", "mon_avg", "mon_ladder", "mon_cmp"]
PARENTS = ["dline", "path", "burtap_core", "monitor"]

# The crossings that the specification's ranges allow, beside the three sign-off corners. The passives follow
# the process at ss and ff. At sf and fs they follow temperature and supply where both point the same way (hot
# and low to wcs, cold and high to bcs) and stay typical where they point apart.
CROSSINGS = {
    "ss_cold": kit.Corner("ss_cold", "ss", 1.14, -40, "wcs", "wcs", "wcs"),
    "ff_hot_low": kit.Corner("ff_hot_low", "ff", 1.14, 125, "bcs", "bcs", "bcs"),
    "ss_fast_passives": kit.Corner("ss_fast_passives", "ss", 1.14, 125, "bcs", "bcs", "bcs"),
    "ff_slow_passives": kit.Corner("ff_slow_passives", "ff", 1.26, -40, "wcs", "wcs", "wcs"),
    "sf": kit.Corner("sf", "sf", 1.2, 27),
    "fs": kit.Corner("fs", "fs", 1.2, 27),
    "sf_cold_low": kit.Corner("sf_cold_low", "sf", 1.14, -40),
    "sf_cold_high": kit.Corner("sf_cold_high", "sf", 1.26, -40, "bcs", "bcs", "bcs"),
    "sf_hot_low": kit.Corner("sf_hot_low", "sf", 1.14, 125, "wcs", "wcs", "wcs"),
    "sf_hot_high": kit.Corner("sf_hot_high", "sf", 1.26, 125),
    "fs_cold_low": kit.Corner("fs_cold_low", "fs", 1.14, -40),
    "fs_cold_high": kit.Corner("fs_cold_high", "fs", 1.26, -40, "bcs", "bcs", "bcs"),
    "fs_hot_low": kit.Corner("fs_hot_low", "fs", 1.14, 125, "wcs", "wcs", "wcs"),
    "fs_hot_high": kit.Corner("fs_hot_high", "fs", 1.26, 125),
}

MEAS = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)", re.IGNORECASE | re.MULTILINE)
PRINT = re.compile(r"^\s*print\s+(\w+(?:[ \t]+\w+)*)[ \t]*$", re.IGNORECASE | re.MULTILINE)
CORNERS_LINE = re.compile(r"^\*\s*corners:\s*(.+)$", re.IGNORECASE | re.MULTILINE)


def all_corners():
    found = dict(kit.corners())
    found.update(CROSSINGS)
    return found


def deck_corners(text):
    """The corners a deck names in a `* corners:` line, or None for every corner asked."""
    match = CORNERS_LINE.search(text)
    return match[1].split() if match else None


def expand(text, point):
    """The deck with the corner's header, the kit cells and our cells after its title line."""
    title, _, body = text.partition("\n")
    cells = [kit.ROOT / "cells" / f"{name}.spice" for name in LEAVES + PARENTS]
    lines = [title, kit.header(point).rstrip("\n"), f".include {kit.stdcells()}"]
    lines += [f".include {path}" for path in cells]
    return "\n".join(lines) + "\n" + body


def wanted(text):
    """Names of the measures and printed scalars a deck must yield, in deck order."""
    found = [(match.start(), 0, match[1].lower()) for match in MEAS.finditer(text)]
    found += [(match.start(), index, name.lower()) for match in PRINT.finditer(text)
              for index, name in enumerate(match[1].split())]
    names = []
    for _, _, name in sorted(found):
        if name not in names:
            names.append(name)
    return names


def pick(values, names, where):
    """The values of names, or SimulationError naming those the log lacks."""
    missing = [name for name in names if name not in values]
    if missing or not names:
        raise kit.SimulationError(f"{where}: measure {', '.join(missing) or 'none'} failed")
    return {name: values[name] for name in names}


def run_one(deck, point):
    """Run one deck at one corner; returns (deck name, corner name, measures) or raises."""
    text = deck.read_text()
    folder = OUT / point.name / deck.stem
    log = kit.run(expand(text, point), folder, deck.stem, minutes=30)
    return deck.stem, point.name, pick(kit.measures(log), wanted(text), f"{deck.name} at {point.name}")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("decks", nargs="*", help="deck names or paths; default every deck in benches/blocks")
    parser.add_argument("--corner", action="append", help="a corner name; default tt, ss and ff")
    parser.add_argument("--crossings", action="store_true", help="add the crossing corners")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)

    table = all_corners()
    names = arguments.corner or list(kit.corners())
    if arguments.crossings:
        names += [name for name in CROSSINGS if name not in names]
    unknown = [name for name in names if name not in table]
    if unknown:
        raise SystemExit(f"unknown corner {', '.join(unknown)}; known: {', '.join(table)}")

    decks = [Path(name) if "/" in name else DECKS / (name if name.endswith(".sp") else f"{name}.sp")
             for name in arguments.decks] or sorted(DECKS.glob("*.sp"))
    if not decks:
        raise SystemExit(f"no decks in {DECKS}")
    jobs = []
    for deck in decks:
        if not deck.is_file():
            raise SystemExit(f"no deck {deck}")
        own = deck_corners(deck.read_text())
        jobs += [(deck, table[name]) for name in names if own is None or name in own]

    failed = 0
    rows = []
    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = [(deck, point, pool.submit(run_one, deck, point)) for deck, point in jobs]
        for deck, point, future in futures:
            try:
                name, corner, values = future.result()
            except (kit.SimulationError, OSError) as error:
                failed += 1
                print(f"FAILED {deck.stem} {point.name}: {error}", flush=True)
                continue
            row = f"{name} {corner} " + " ".join(f"{key}={value:.6g}" for key, value in values.items())
            rows.append(row)
            print(row, flush=True)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "results.txt").write_text("\n".join(rows) + "\n")
    if failed:
        raise SystemExit(f"{failed} block runs failed")


if __name__ == "__main__":
    main(sys.argv[1:])
