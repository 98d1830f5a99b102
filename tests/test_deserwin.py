import subprocess
from pathlib import Path

import pytest

from outdrift import deserwin
from outdrift.spice import SimulationError

CASES = Path(__file__).parent / "cases"
MODE = "Note: Compatibility modes selected: hs a\n"


def inside(low, high):
    calls = []

    def passes(offset_ps):
        calls.append(offset_ps)
        return low < offset_ps < high

    return passes, calls


# BISECTION

def test_known_window_both_ends():
    passes, calls = inside(62.5, 575.0)
    low_pass, low_fail, high_pass, high_fail = deserwin.window(passes, jobs=1)
    assert 62.5 < low_pass <= 62.5 + 5.0
    assert 62.5 - 5.0 <= low_fail <= 62.5
    assert 575.0 - 5.0 <= high_pass < 575.0
    assert 575.0 <= high_fail <= 575.0 + 5.0
    assert low_pass - low_fail <= 5.0 and high_fail - high_pass <= 5.0
    assert calls[0] == deserwin.START_PS


def test_known_window_two_threads():
    passes, _ = inside(-20.0, 700.0)
    low_pass, _, high_pass, _ = deserwin.window(passes, jobs=2)
    assert low_pass == pytest.approx(-20.0, abs=5.0) and low_pass > -20.0
    assert high_pass == pytest.approx(700.0, abs=5.0) and high_pass < 700.0


def test_window_wider_than_the_bounds_is_widened():
    passes, _ = inside(-300.0, 1200.0)
    low_pass, low_fail, high_pass, high_fail = deserwin.window(passes, jobs=1)
    assert low_fail <= -300.0 < low_pass <= -295.0
    assert 1195.0 <= high_pass < 1200.0 <= high_fail


def test_window_that_never_ends_fails():
    passes, _ = inside(-1e6, 1e6)
    with pytest.raises(SimulationError, match="no end found"):
        deserwin.window(passes, jobs=1)


@pytest.mark.parametrize("jobs", [1, 2])
def test_failing_start_point_fails(jobs):
    passes, _ = inside(300.0, 600.0)
    with pytest.raises(SimulationError, match="start point"):
        deserwin.window(passes, jobs=jobs)


def test_bisect_keeps_the_sides():
    assert deserwin.bisect(lambda x: x > 100.0, 250.0, -150.0, 5.0) == pytest.approx(
        (103.125, 100.0))
    assert deserwin.bisect(lambda x: x < 300.0, 250.0, 890.0, 5.0)[0] < 300.0


# FIGURES OF A RUN

def test_passing_run():
    found = deserwin.figures((CASES / "deser_pass.txt").read_text())
    assert deserwin.verdict(found, 250.0) is True


def test_failing_run():
    found = deserwin.figures((CASES / "deser_fail.txt").read_text())
    assert deserwin.verdict(found, -55.0) is False


def test_offset_not_applied_fails():
    found = deserwin.figures((CASES / "deser_pass.txt").read_text())
    with pytest.raises(SimulationError, match="not 300"):
        deserwin.verdict(found, 300.0)


def edited(old, new):
    text = (CASES / "deser_pass.txt").read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, message", [
    ("bits_ok = 1\n", "", "bits_ok missing"),
    ("tog_ok = 1\n", "tog_ok = \n", "tog_ok missing"),
    ("samples_wrong = 0\n", "samples_wrong = zero\n", "no number"),
    ("bits_ok = 1\n", "bits_ok = 0.5\n", "no flag"),
    ("rclk_rises = 11\n", "rclk_rises = 10.5\n", "no count"),
    ("samples_wrong = 0\n", "samples_wrong = nan\n", "not finite"),
    ("samples_wrong = 0\n", "samples_wrong = 3\n", "disagree"),
    ("tog_ok = 1\n", "tog_ok = 1\ntog_ok = 1\n", "twice"),
    ("burst2_bits_sent = 8\n", "burst2_bits_sent = 0\n", "stimulus"),
])
def test_garbled_runs_fail(old, new, message):
    with pytest.raises(SimulationError, match=message):
        deserwin.verdict(deserwin.figures(edited(old, new)), 250.0)


def test_empty_output_fails():
    with pytest.raises(SimulationError, match="missing"):
        deserwin.verdict(deserwin.figures(""), 250.0)


# ONE RUN AND THE DRIVER

def fake_ngspice(monkeypatch, stdout, returncode=0):
    def fake(args, cwd, capture_output, text):
        assert ".param edge_offset=" in (Path(cwd) / deserwin.DECK.name).read_text()
        return subprocess.CompletedProcess(args, returncode, MODE + stdout, "")

    monkeypatch.setattr(deserwin.subprocess, "run", fake)
    monkeypatch.setattr(deserwin.corners, "header", lambda corner: f"* {corner}\n")


def test_run_writes_the_offset(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, (CASES / "deser_pass.txt").read_text())
    ok, found = deserwin.run(250.0, "tt", tmp_path / "run")
    assert ok and found["bits_ok"] == 1.0
    deck = (tmp_path / "run" / deserwin.DECK.name).read_text()
    assert ".param edge_offset=250p" in deck and "$ROOT" not in deck
    assert ".param edge_offset=-12.5p" in deserwin.deck_text(-12.5)


def test_run_with_garbled_output_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "bits_ok = 1\ntog_ok = 1\n")
    with pytest.raises(SimulationError, match="missing"):
        deserwin.run(250.0, "tt", tmp_path / "run")


def test_run_without_the_compatibility_mode_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, (CASES / "deser_pass.txt").read_text())

    def fake(args, cwd, capture_output, text):
        return subprocess.CompletedProcess(args, 0, "Note: No compatibility mode selected!\n"
                                           + (CASES / "deser_pass.txt").read_text(), "")

    monkeypatch.setattr(deserwin.subprocess, "run", fake)
    with pytest.raises(SimulationError, match="no compatibility mode"):
        deserwin.run(250.0, "tt", tmp_path / "run")


def test_run_where_ngspice_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, (CASES / "deser_pass.txt").read_text(), returncode=1)
    with pytest.raises(SimulationError, match="ngspice failed"):
        deserwin.run(250.0, "tt", tmp_path / "run")


def test_driver_prints_both_ends(monkeypatch, capsys):
    def run(offset_ps, corner, folder):
        return 75.0 < offset_ps < 560.0, {"edge_clock_offset_ps": offset_ps + 3.0}

    monkeypatch.setattr(deserwin, "run", run)
    assert deserwin.main(["--corner", "tt", "--jobs", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert 75.0 < float(printed["window_low_ps"]) <= 80.0
    assert 555.0 <= float(printed["window_high_ps"]) < 560.0
    assert float(printed["window_low_ui"]) == pytest.approx(float(printed["window_low_ps"]) / 500)
    assert 1.11 <= float(printed["window_high_ui"]) < 1.12


def test_driver_fails_on_a_garbled_run(monkeypatch, capsys):
    def run(offset_ps, corner, folder):
        if offset_ps > 400.0:
            raise SimulationError("figure bits_ok missing")
        return offset_ps > 75.0, {}

    monkeypatch.setattr(deserwin, "run", run)
    assert deserwin.main(["--corner", "tt", "--jobs", "2"]) == 1
    out = capsys.readouterr()
    assert "window_low_ps" not in out.out and "bits_ok missing" in out.err


def test_inner_guess_that_fails_moves_to_the_start():
    passes, calls = inside(100.0, 600.0)
    good, bad = deserwin.find_end(passes, 250.0, 80.0, 0.0)
    assert 100.0 < good <= 105.0 and bad <= 100.0
    assert 80.0 in calls


def test_guesses_that_no_run_confirmed_are_run():
    passes, calls = inside(100.0, 600.0)
    assert deserwin.find_end(passes, 250.0, 104.0, 96.0) == (104.0, 100.0)
    assert calls == [100.0, 104.0]


def test_bracket_pointing_inward_fails():
    passes, _ = inside(100.0, 600.0)
    with pytest.raises(SimulationError, match="does not point away"):
        deserwin.find_end(passes, 250.0, 0.0, 80.0)


def test_finished_run_is_read_again(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, (CASES / "deser_pass.txt").read_text())
    first = deserwin.run(250.0, "tt", tmp_path / "run")

    def refuse(*args, **kwargs):
        raise AssertionError("ran again")

    monkeypatch.setattr(deserwin.subprocess, "run", refuse)
    assert deserwin.run(250.0, "tt", tmp_path / "run") == first
    with pytest.raises(AssertionError, match="ran again"):
        deserwin.run(250.0, "ss_cold", tmp_path / "run")
