"""Logic bench: the Icarus reset test and the cocotb cases around the model's plant.

    python -m benches.logic [--tables FILE] [--case NAME ...]

Prints failures, cases and unknown_outputs for the sign-off command, and exits
non-zero when a simulation can't run.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
RESET_BENCH = ROOT / "tests" / "rtl" / "tb_reset.sv"
TABLES = ROOT / "tests" / "cases" / "model_tables_tt.json"
TOP = "burtap_logic"
CASES_MODULE = "benches.logic_cases"

UNKNOWN = re.compile(r"^UNKNOWN outputs=(\d+) edges=(\d+)", re.MULTILINE)
SUMMARY = re.compile(r"^SUMMARY checks=(\d+) failures=(\d+)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def run_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "bench" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def reset_test(folder):
    """Unknown output bits counted by the reset test, and its own check failures."""
    target = folder / "tb_reset.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(RESET_BENCH.parent), "-s", "tb_reset", "-o", str(target),
                            *map(str, RTL), str(RESET_BENCH)], capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"the reset test does not compile:\n{built.stderr[-2000:]}")
    done = subprocess.run(["vvp", "-n", target.name], cwd=folder, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (folder / "tb_reset.log").write_text(text)
    return parse_reset(text)


def parse_reset(text):
    """Unknown output bits and failed checks from the reset test's output."""
    unknown, summary = UNKNOWN.findall(text), SUMMARY.findall(text)
    if len(unknown) != 1 or len(summary) != 1:
        raise BenchError(f"the reset test ended without one result line of each kind:\n{text[-2000:]}")
    if int(unknown[0][1]) == 0 or int(summary[0][0]) == 0:
        raise BenchError("the reset test sampled no edge or made no check")
    return int(unknown[0][0]), int(summary[0][1])


def true_ratio(tables, band, coarse, fine):
    """Fine codes above `fine` that add the delay of the coarse step below tap `coarse`, or None."""
    if not 1 <= coarse < len(tables.band_taps_ps[band]):
        return None
    step = tables.band_taps_ps[band][coarse] - tables.band_taps_ps[band][coarse - 1]
    best = None
    for ratio in range(1, len(tables.fine_ps) - fine):
        miss = abs(tables.fine_ps[fine + ratio] - tables.fine_ps[fine] - step)
        if best is None or miss < best[0]:
            best = (miss, ratio)
    return None if best is None else best[1]


def case_names():
    """The cocotb cases in the order the module defines them."""
    text = (ROOT / "benches" / "logic_cases.py").read_text()
    return re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)\(", text, re.MULTILINE)


def cocotb_cases(folder, tables, selected):
    from cocotb_tools.runner import get_runner

    build = folder / "sim"
    report = folder / "cases.jsonl"
    results = folder / "results.xml"
    for stale in (report, results):
        stale.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True, log_file=folder / "build.log")
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    environment = {"PYTHONPATH": path, "BURTAP_LOGIC_TABLES": str(tables), "BURTAP_LOGIC_REPORT": str(report)}
    runner.test(hdl_toplevel=TOP, test_module=CASES_MODULE, build_dir=build, test_dir=folder,
                extra_env=environment, testcase=selected or None, results_xml=str(results), seed=1,
                log_file=folder / "cases.log")
    return parse_cases(results, report, selected or case_names())


def parse_cases(results, report, expected):
    """(name, passed, details) of every expected case from cocotb's results and the cases' own report."""
    if not Path(results).is_file():
        raise BenchError(f"cocotb wrote no results at {results}")
    try:
        root = ElementTree.parse(results).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results in {results}: {error}") from None
    outcomes = {}
    for case in root.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcomes[case.get("name")] = not failed
    details = {}
    if Path(report).is_file():
        for number, line in enumerate(Path(report).read_text().splitlines(), 1):
            try:
                entry = json.loads(line)
                details[entry.pop("case")] = entry
            except (ValueError, KeyError, AttributeError):
                raise BenchError(f"{report}:{number}: unreadable case report") from None
    missing = [name for name in expected if name not in outcomes]
    if missing:
        raise BenchError(f"cases that did not run: {', '.join(missing)}")
    # A case that passed in cocotb must have recorded its checks
    unrecorded = [name for name in expected if outcomes[name] and name not in details]
    if unrecorded:
        raise BenchError(f"cases that passed without a report: {', '.join(unrecorded)}")
    return [(name, outcomes[name] and details[name].get("passed", False), details.get(name, {}))
            for name in expected]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tables", type=Path, default=TABLES, help="model tables the plant runs on")
    parser.add_argument("--case", action="append", default=[], help="run only this cocotb case")
    options = parser.parse_args(arguments)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    if not options.tables.is_file():
        raise BenchError(f"no model tables at {options.tables}; `make tables` writes them")

    folder = run_folder()
    unknown, reset_failures = reset_test(folder)
    print(f"# reset test: {unknown} unknown output bits, {reset_failures} failed checks (tb_reset, Icarus)")
    cases = cocotb_cases(folder, options.tables.resolve(), options.case)

    print(f"# cocotb cases on {options.tables.name}, burtap_logic in Icarus around the model's plant")
    for name, passed, details in cases:
        shown = ", ".join(f"{key} {value}" for key, value in details.items() if key not in ("passed", "failed"))
        print(f"# {name}: {'pass' if passed else 'FAIL ' + '; '.join(details.get('failed', []))}"
              f"{' (' + shown + ')' if shown else ''}")
    failures = sum(not passed for _, passed, _ in cases) + (reset_failures != 0)
    print(f"failures = {failures}")
    print(f"cases = {len(cases) + 1}")
    print(f"unknown_outputs = {unknown}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"logic bench can't run: {error}", file=sys.stderr)
        sys.exit(1)
