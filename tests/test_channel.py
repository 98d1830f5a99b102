import subprocess
import sys

import numpy as np
import pytest

from outdrift import channel
from outdrift.corners import ROOT

TAU = 100e-12
DELAY = 300e-12
RISE = 25e-12
TOP = 475e-12


def ramp_response(time):
    """First-order low-pass driven by a unit-slope ramp that starts at t = 0."""
    time = np.maximum(time, 0.0)
    return time - TAU * (1.0 - np.exp(-time / TAU))


def trapezoid(time, shape):
    corners = [(0.0, 1.0), (RISE, -1.0), (RISE + TOP, -1.0), (2 * RISE + TOP, 1.0)]
    return sum(sign * shape(time - start) for start, sign in corners) / RISE


def write_case(folder, transfer=lambda s21: s21):
    frequency = np.arange(1001) * 50e6
    s21 = np.exp(-2j * np.pi * frequency * DELAY) / (1.0 + 2j * np.pi * frequency * TAU)
    s21 = transfer(s21)
    rows = "".join(f" {f:.8e} {v.real:.8e} {v.imag:.8e}\n" for f, v in zip(frequency, s21))
    (folder / channel.S21_FILE).write_text(" frequency s21 s21\n" + rows)

    time = np.arange(2001) * 5e-12
    incident = trapezoid(time, lambda t: np.maximum(t, 0.0))
    response = trapezoid(time - DELAY, ramp_response)
    rows = "".join(f" {t:.8e} {x:.8e} {y:.8e}\n" for t, x, y in zip(time, incident, response))
    (folder / channel.PULSE_FILE).write_text(" time incident response\n" + rows)


def test_rc_pulse_matches_analytic(tmp_path):
    write_case(tmp_path)
    assert channel.pulse_error_pct(tmp_path) < 0.5


@pytest.mark.parametrize("transfer", [
    lambda s21: 2 * s21,
    lambda s21: -s21,
    np.conj,
], ids=["doubled", "negated", "time_reversed"])
def test_wrong_transfer_is_caught(tmp_path, transfer):
    write_case(tmp_path, transfer)
    assert channel.pulse_error_pct(tmp_path) > 20


RUN_LOG = ("Note: Compatibility modes selected: hs a\n"
           "Maximum ngspice program size =   96.500 MB.\n"
           "Total analysis time (seconds) = 1.5\nSubckt and Param expansion time = 0.25\n"
           "Netlist parsing time = 0.25\n")


def test_main_prints_figure(tmp_path, capsys):
    write_case(tmp_path)
    (tmp_path / "run.log").write_text(RUN_LOG)
    assert channel.main([str(tmp_path)]) == 0
    figure, cpu, peak = capsys.readouterr().out.strip().splitlines()
    assert figure.startswith("pulse_error_pct = ")
    assert float(figure.split("=")[1]) < 0.5
    assert cpu == "cpu_s = 2.0"
    assert peak == "peak_mb = 96.5"


@pytest.mark.parametrize("edit", [("Maximum", "Current"), ("96.500 MB", "96.500"),
                                  ("modes selected: hs a", "modes selected: hs")],
                         ids=["no_size", "garbled_size", "wrong_mode"])
def test_bad_run_log_fails(tmp_path, capsys, edit):
    write_case(tmp_path)
    (tmp_path / "run.log").write_text(RUN_LOG.replace(*edit))
    assert channel.main([str(tmp_path)]) != 0
    assert "pulse_error_pct" not in capsys.readouterr().out


def test_missing_run_log_fails(tmp_path, capsys):
    write_case(tmp_path)
    assert channel.main([str(tmp_path)]) != 0
    assert "pulse_error_pct" not in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / channel.PULSE_FILE).unlink()
    result = subprocess.run([sys.executable, "-m", "outdrift.channel", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "pulse_error_pct" not in result.stdout


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("e-01", "e-0x", 1),
    lambda text: text[: len(text) // 3].rsplit(" ", 1)[0] + "\n",
    lambda text: text.splitlines()[0] + "\n",
], ids=["bad_number", "cut_row", "header_only"])
def test_garbled_file_fails(tmp_path, damage):
    write_case(tmp_path)
    path = tmp_path / channel.S21_FILE
    path.write_text(damage(path.read_text()))
    with pytest.raises(channel.ChannelDataError):
        channel.pulse_error_pct(tmp_path)
    assert channel.main([str(tmp_path)]) != 0


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        channel.main([])
    assert stop.value.code != 0
