"""Wiring capacitance of each net in an extracted netlist, and its spread over nets of one kind."""

import re
import sys
from collections import defaultdict
from pathlib import Path

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnuma]?)f?$", re.IGNORECASE)
KINDS = {
    "IN": r"IN\d+",
    "K": r"K\d+",
    "KB": r"k\d+b",
    "A": r"a\d",
    "G": r"G\d",
    "Q": r"q\d",
}


def value_of(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(match[1]) * UNITS[match[2].lower()]


def net_caps(text):
    """Sum of every capacitor on each net, in F. A coupling capacitor counts on both of its nets."""
    caps = defaultdict(float)
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) != 4:
                raise ValueError(f"line {number}: expected 'Cname a b value': {line!r}")
            value = value_of(words[3])
            for net in words[1:3]:
                caps[net] += value
    if not caps:
        raise ValueError("no capacitor inside a subcircuit")
    return dict(caps)


def spread(caps, pattern):
    """Nets whose name matches pattern, and (max - min) / mean of their capacitance."""
    chosen = {net: value for net, value in caps.items() if re.fullmatch(pattern, net)}
    if not chosen:
        raise ValueError(f"no net matches {pattern}")
    values = list(chosen.values())
    mean = sum(values) / len(values)
    return chosen, (max(values) - min(values)) / mean


def main(path):
    caps = net_caps(Path(path).read_text())
    print(f"wiring capacitance in {path}")
    for kind, pattern in KINDS.items():
        chosen, relative = spread(caps, pattern)
        ordered = sorted(chosen, key=lambda net: int(re.sub(r"\D", "", net)))
        values = " ".join(f"{net}={chosen[net] * 1e15:.3f}" for net in ordered)
        print(f"{kind}: spread {100 * relative:.2f} % of mean {sum(chosen.values()) / len(chosen) * 1e15:.3f} fF")
        print(f"    {values}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/mux16.spice")
