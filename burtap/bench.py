"""Where a bench runs and what it includes, under the sign-off command or by hand."""

import os
import resource
import sys
from pathlib import Path

from . import kit


class Setting:
    """A bench's corner, run folder, model header and cell netlist.

    Under the sign-off command, $SIGNOFF_HEADER and $SIGNOFF_NETLIST name the
    header and the netlist of the listed cells, and $SIGNOFF_DIR the run folder.
    By hand, `python3 -m benches.NAME CORNER` builds the same from the kit and
    cells/, in build/bench/NAME/CORNER.
    """

    def __init__(self, bench, cells, arguments=None):
        arguments = sys.argv[1:] if arguments is None else arguments
        self.signoff = "SIGNOFF_HEADER" in os.environ
        if self.signoff:
            self.corner = kit.Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                                     float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                                     os.environ.get("SIGNOFF_RES", "typ"), os.environ.get("SIGNOFF_CAP", "typ"),
                                     os.environ.get("SIGNOFF_HBT", "typ"))
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header_file = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist_file = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            self.corner = kit.corner(arguments[0] if arguments else "tt")
            self.folder = kit.ROOT / "build" / "bench" / bench / self.corner.name
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header_file = self.folder / "header.spice"
            self.header_file.write_text(kit.header(self.corner))
            self.netlist_file = self.folder / "cells.spice"
            self.netlist_file.write_text("".join((kit.ROOT / "cells" / f"{cell}.spice").read_text() + "\n"
                                                 for cell in cells))
        self.folder.mkdir(parents=True, exist_ok=True)

    def use_seed(self, seed):
        """By hand, move the run to its own folder with a mismatch header for `seed`."""
        self.folder = self.folder / f"seed{seed}"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header_file = self.folder / "header.spice"
        self.header_file.write_text(kit.header(self.corner, seed))

    @property
    def vdd(self):
        return self.corner.vdd

    def includes(self, parents=()):
        """Lines that load models, kit cells, the leaf cells and then parent levels."""
        lines = [f".include {self.header_file}", f".include {kit.stdcells()}", f".include {self.netlist_file}"]
        lines += [f".include {kit.ROOT / 'cells' / f'{parent}.spice'}" for parent in parents]
        return "\n".join(lines) + "\n"

    def run(self, deck_text, name, minutes=30):
        return kit.run(deck_text, self.folder, name, minutes)


def report(values):
    """Print figures as the sign-off command reads them."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def cpu_minutes():
    """CPU minutes of this process and of the simulator runs it has waited for."""
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(usage.ru_utime + usage.ru_stime for usage in used) / 60
