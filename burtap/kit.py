"""SG13G2 corners, model headers and ngspice runs for design work and benches."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "burtap.limits.toml"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise RuntimeError("PDK_ROOT must point at a folder holding ihp-sg13g2")
    return Path(root)


def stdcells():
    return pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners():
    """The corners of the specification's limits, by name."""
    table = tomllib.loads(LIMITS.read_text())
    found = {}
    for entry in table["corner"]:
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
    return found


def corner(name):
    table = corners()
    if name not in table:
        raise KeyError(f"no corner {name!r}; the corners are {', '.join(table)}")
    return table[name]


def header(point, seed=None):
    """Model and condition lines for one corner, as the sign-off header gives them."""
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed else ""
    sections = {"MOSlv": f"mos_{point.process}{end}", "MOShv": f"mos_{point.process}{end}",
                "RES": f"res_{point.res}{end}", "CAP": f"cap_{point.cap}{end}", "HBT": f"hbt_{point.hbt}{end}",
                "DIO": f"dio_{point.process if point.process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".option seed={seed or 1}",
              f".temp {point.temp}", f".param vdd={point.vdd}"]
    return "\n".join(lines) + "\n"


def spiceinit_folder():
    """A folder whose .spiceinit loads the kit's compiled models, one thread a run."""
    folder = ROOT / "build" / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    text = "\n".join(lines) + "\n"
    init = folder / ".spiceinit"
    if not init.exists() or init.read_text() != text:
        init.write_text(text)
    return folder


ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)


class SimulationError(RuntimeError):
    pass


def run(deck_text, folder, name="run", minutes=30, environment=None):
    """Write a deck into folder and run ngspice in batch mode there. Returns the log text.

    A deck that ngspice rejects, that times out, or whose log holds an error line
    raises SimulationError, so a failed run never yields figures.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    env = dict(os.environ)
    if "SIGNOFF_DIR" not in env or not env.get("SPICE_USERINIT_DIR"):
        env["SPICE_USERINIT_DIR"] = str(spiceinit_folder())
    env.setdefault("PDK", "ihp-sg13g2")
    env["OMP_NUM_THREADS"] = "1"
    env.update(environment or {})
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran over {minutes} minutes on {deck}") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    found = [line for line in text.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or found:
        raise SimulationError(f"ngspice failed on {deck}: {(found or [f'exit code {done.returncode}'])[0]}")
    return text


def measures(text):
    """Values of '.meas' lines in a log; a failed measure is absent."""
    values = {}
    for match in re.finditer(r"(?m)^(\w+)\s+=\s+([-+]?[\d.]+(?:[eE][-+]?\d+)?)", text):
        values[match[1].lower()] = float(match[2])
    return values


RUSAGE = {"analysis": "Total analysis time (seconds)", "transient": "Transient analysis time",
          "points": "Transient timepoints", "iterations": "Transient iterations", "load": "Transient load time"}


def run_statistics(text):
    """Seconds, time points and iterations from the lines of ngspice's `rusage all` in a log."""
    found = {}
    for name, label in RUSAGE.items():
        values = re.findall(rf"(?m)^{re.escape(label)} = (\S+)\s*$", text)
        if len(values) != 1:
            raise SimulationError(f"{len(values)} lines of {label!r} in the log, expected one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise SimulationError(f"{label} is not a number: {values[0]!r}") from None
    if found["points"] <= 0 or found["transient"] <= 0 or found["transient"] > found["analysis"]:
        raise SimulationError("the statistics show no transient")
    return found
