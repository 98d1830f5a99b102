"""ngspice runs side by side in one folder, their compatibility mode and program size."""

import threading

import pytest

from outdrift import spice

TINY = """tiny divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.op
.control
run
rusage all
print v(b)
.endc
.end
"""

MODE = "Note: Compatibility modes selected: hs a\n"
SIZE = "Maximum ngspice program size =   {} .\n"


# RUNS SIDE BY SIDE

def at_once(folder, count):
    """count runs of the tiny deck in one folder, started together; their logs and errors"""
    start = threading.Barrier(count)
    logs, errors = {}, []

    def one(name):
        start.wait()
        try:
            logs[name] = spice.run(TINY, folder, name)[1]
        except spice.SimulationError as error:
            errors.append(error)

    threads = [threading.Thread(target=one, args=(f"run{index}",)) for index in range(count)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return logs, errors


@pytest.mark.parametrize("count, rounds", [(2, 10), (8, 10)], ids=["two", "eight"])
def test_runs_started_at_once_in_one_folder_all_read_the_mode(tmp_path, count, rounds):
    for round_ in range(rounds):
        logs, errors = at_once(tmp_path / f"round{round_}", count)
        assert not errors
        assert len(logs) == count
        for log in logs.values():
            assert spice.check_mode(log) >= {"hs", "a"}
            assert "v(b) = 7.500000e-01" in log
        assert (tmp_path / f"round{round_}" / ".spiceinit").read_text() == spice.SPICEINIT


def test_spiceinit_is_never_seen_half_written(tmp_path, monkeypatch):
    contents = [spice.SPICEINIT, "set skywaterpdk\nset ngbehavior=hs\n"]
    path = tmp_path / ".spiceinit"
    spice.write_spiceinit(tmp_path)
    seen, done = set(), threading.Event()

    def read():
        while not done.is_set():
            seen.add(path.read_text())

    reader = threading.Thread(target=read)
    reader.start()
    for index in range(2000):
        monkeypatch.setattr(spice, "SPICEINIT", contents[index % 2])
        spice.write_spiceinit(tmp_path)
    done.set()
    reader.join()
    assert seen <= set(contents)


def test_spiceinit_is_written_once(tmp_path):
    path = spice.write_spiceinit(tmp_path)
    before = path.stat().st_ino
    spice.write_spiceinit(tmp_path)
    assert path.stat().st_ino == before


def test_stale_spiceinit_is_replaced(tmp_path):
    (tmp_path / ".spiceinit").write_text("")
    spice.write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == spice.SPICEINIT
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]


def test_run_without_spiceinit_mode_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SPICEINIT", "set skywaterpdk\n")
    with pytest.raises(spice.SimulationError, match="no compatibility mode"):
        spice.run(TINY, tmp_path, "plain")


# COMPATIBILITY MODE

def test_mode_is_read():
    assert spice.check_mode("\n" + MODE + "Circuit: x\n") == {"hs", "a"}


@pytest.mark.parametrize("log, message", [
    ("Note: No compatibility mode selected!\nCircuit: x\n", "no compatibility mode"),
    ("Circuit: x\n", "shows no compatibility mode"),
    ("Note: Compatibility modes selected: hs\n", "not"),
    ("Note: Compatibility modes selected: ps a\n", "not"),
    ("", "shows no compatibility mode"),
], ids=["none_selected", "missing", "hs_only", "wrong_mode", "empty"])
def test_log_without_the_mode_fails(log, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.check_mode(log)


# PROGRAM SIZE

def test_program_size_of_a_real_run(tmp_path):
    log = spice.run(TINY, tmp_path, "size")[1]
    assert 1.0 < spice.program_mb(log) < 1000.0
    assert spice.largest_mb() >= spice.program_mb(log)


@pytest.mark.parametrize("lines, expected", [
    ([SIZE.format("17.738 MB")], 17.738),
    ([SIZE.format("5300.000 MB")], 5300.0),
    ([SIZE.format("2.500 GB")], 2560.0),
    ([SIZE.format("512.000 kB")], 0.5),
    ([SIZE.format("4300.000 MB"), SIZE.format("120.000 MB")], 4300.0),
    ([SIZE.format("120.000 MB"), SIZE.format("4300.000 MB")], 4300.0),
], ids=["small", "large", "gigabytes", "kilobytes", "largest_first", "largest_last"])
def test_program_size_is_read(lines, expected):
    log = "Total DRAM available = 24103.816 MB.\n" + "".join(lines)
    assert spice.program_mb(log) == pytest.approx(expected)


@pytest.mark.parametrize("log, message", [
    ("Total DRAM available = 24103.816 MB.\nCurrent ngspice program size = 11.152 MB.\n",
     "no line"),
    ("", "no line"),
    (SIZE.format("lots MB"), "unreadable"),
    (SIZE.format("17.738"), "unreadable"),
    (SIZE.format("17.738 parsecs"), "unreadable"),
    (SIZE.format("17.738 MB") + SIZE.format("MB"), "unreadable"),
], ids=["missing", "empty", "word", "no_unit", "unknown_unit", "one_garbled"])
def test_bad_program_size_fails(log, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.program_mb(log)


def test_program_size_of_a_missing_log_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.log_mb(tmp_path / "run.log")


def test_program_size_of_a_log_file(tmp_path):
    (tmp_path / "run.log").write_text(MODE + SIZE.format("4321.500 MB"))
    assert spice.log_mb(tmp_path / "run.log") == pytest.approx(4321.5)


# A SIGNOFF DECK'S LOG

LOG = (MODE + SIZE.format("2210.125 MB") + "Total analysis time (seconds) = 40.5\n"
       "Subckt and Param expansion time = 1.25\nNetlist parsing time = 0.25\n")


def test_run_log_figures(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    assert spice.run_log_figures(tmp_path) == pytest.approx({"cpu_s": 42.0, "peak_mb": 2210.125})


@pytest.mark.parametrize("old, new", [
    ("Maximum ngspice", "Current ngspice"),
    ("2210.125 MB", "2210.125"),
    ("modes selected: hs a", "modes selected: hs"),
    (MODE, ""),
    ("Netlist parsing time = 0.25\n", ""),
], ids=["no_size", "garbled_size", "wrong_mode", "no_mode", "no_cpu"])
def test_bad_run_log_fails(tmp_path, old, new):
    (tmp_path / "run.log").write_text(LOG.replace(old, new))
    with pytest.raises(spice.SimulationError):
        spice.run_log_figures(tmp_path)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.run_log_figures(tmp_path)
