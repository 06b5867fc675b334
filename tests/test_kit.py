"""Known-answer cases for the ngspice run statistics."""

from pathlib import Path

import pytest

from burtap import kit

LOG = (Path(__file__).parent / "cases" / "rusage_klu.log").read_text()


def test_run_statistics():
    found = kit.run_statistics(LOG)
    assert found == pytest.approx({"analysis": 250.571, "transient": 236.409, "points": 5444.0,
                                   "iterations": 20730.0, "load": 212.281})


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("Transient timepoints = 5444\n", ""),
    LOG + "Transient iterations = 20730\n",
    LOG.replace("Transient load time = 212.281", "Transient load time = 212.2.81"),
    LOG.replace("Transient analysis time = 236.409", "Transient analysis time = 0"),
    LOG.replace("Transient analysis time = 236.409", "Transient analysis time = 300.5"),
])
def test_run_statistics_bad_log_raises(text):
    with pytest.raises(kit.SimulationError):
        kit.run_statistics(text)


def test_cpu_minutes_count_a_waited_child():
    import subprocess
    import sys

    from burtap import bench

    before = bench.cpu_minutes()
    busy = "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass"
    subprocess.run([sys.executable, "-c", busy], check=True)
    spent = 60 * (bench.cpu_minutes() - before)
    # the child's 0.6 s and the start-up of its interpreter, and not a minute for a second
    assert 0.55 < spent < 5.0
