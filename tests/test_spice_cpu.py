"""ngspice's CPU timers read from a run log."""

import pytest

from outdrift import spice


def test_cpu_seconds_sums_every_run(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 10.5\nTotal analysis time (seconds) = 300.25\n"
                   "Subckt and Param expansion time = 2.0\nNetlist parsing time = 0.25\n")
    assert spice.cpu_seconds(log) == pytest.approx(313.0)


@pytest.mark.parametrize("text", [
    "Total analysis time (seconds) = 10.5\n",
    "Total analysis time (seconds) = ten\nSubckt and Param expansion time = 2.0\n"
    "Netlist parsing time = 0.25\n",
], ids=["missing_timer", "garbled"])
def test_cpu_seconds_fails_on_bad_log(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.cpu_seconds(log)


def test_cpu_seconds_fails_without_log(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.cpu_seconds(tmp_path / "run.log")
