"""The commit a plot or report was made from."""

import re
import subprocess

from . import kit


def commit():
    """Short hash of HEAD, with "+changes" when tracked files differ from it; "no git" outside a checkout."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=kit.ROOT,
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git"
    return f"{head}+changes" if changed else head


def source(setting):
    """What a bench simulated, for a plot's title: the blocks the sign-off netlist holds as extracted, or the schematic."""
    if not setting.signoff:
        return "schematic"
    extracted = re.findall(r"(?m)^\*\s*(\w+), extracted by", setting.netlist_file.read_text())
    if not extracted:
        return "schematic"
    return f"{' and '.join(extracted)} extracted, other blocks schematic"
