"""Which block decks measure() runs, with and without the drift points."""

import json
from pathlib import Path

import pytest

from model import decks, figures

CASES = Path(__file__).parent / "cases"
LINK = ("vref_ratio", "pad_low", "pad_high", "pulse_step", "pulse_dq", "pulse_dqs", "rx_rise",
        "rx_fall", "pad_slew_rise", "pad_slew_fall", "checks")
LINE = ("sdl_rise", "sdl_fall", "tap_rise", "tap_fall", "first_rise", "first_fall")
BACK = ("path_rise", "path_fall", "phgen_clock", "phgen_clock_e", "phgen_data", "phase_d",
        "phase_e", "divider_duty_d", "divider_duty_e", "decision_d", "decision_e", "aperture")


class Setting:
    corner, vdd, vddq = "tt", 1.8, 0.6


@pytest.fixture
def calls(monkeypatch):
    """Stand-ins for the decks, answering with the committed tt figures and logging each call."""
    table = json.loads((CASES / "figures_tt.json").read_text())
    log = []

    def pick(names, cpu):
        return {**{name: table[name] for name in names}, "cpu": cpu}

    def sdl(setting, points):
        log.append(("sdl", list(points)))
        drift = [{name: table["drift"][0][name] for name in
                  ("sdl_rise", "sdl_fall", "tap7_rise", "tap7_fall")} for _ in points]
        return {**pick(LINE, 2.0), "drift": drift}

    def phgen(setting, points):
        log.append(("phgen", list(points)))
        return {"shifts": [{"phgen_clock": 1e-12, "phgen_data": 2e-12} for _ in points],
                "cpu": 8.0}

    def link(setting):
        log.append(("link", None))
        return pick(LINK, 1.0)

    def link_drift(setting, points, vref_ratio):
        log.append(("link_drift", list(points)))
        return {"shifts": [{name: 1e-12 for name in figures.POINT_LINK} for _ in points],
                "cpu": 5.0}

    def backend(setting, points, found):
        log.append(("backend", None))
        return pick(BACK, 3.0)

    def mpd(setting):
        log.append(("mpd", None))
        return pick(("mpd_r_flip", "mpd_f_flip"), 4.0)

    monkeypatch.setattr(decks, "measure_sdl", sdl)
    monkeypatch.setattr(decks, "measure_phgen_drift", phgen)
    monkeypatch.setattr(decks, "measure_link", link)
    monkeypatch.setattr(decks, "measure_link_drift", link_drift)
    monkeypatch.setattr(decks, "measure_backend", backend)
    monkeypatch.setattr(decks, "measure_mpd", mpd)
    return log


def test_corner_alone_runs_no_drift_deck(calls):
    found = figures.measure(Setting, drift=False)
    assert ("sdl", []) in calls
    assert not [call for call in calls if call[0] in ("phgen", "link_drift")]
    assert found.drift == []
    assert found.cpu_s == {"link": 1.0, "sdl": 2.0, "dq_path": 3.0, "mpd": 4.0}


def test_drift_points_are_measured_by_default(calls):
    found = figures.measure(Setting)
    points = figures.drift_settings(Setting)
    assert ("sdl", points) in calls and ("phgen", points) in calls
    assert ("link_drift", points) in calls
    assert [(point.temp_c, point.vdd) for point in found.drift] == points
    assert found.cpu_s["phgen_drift"] == 8.0 and found.cpu_s["link_drift"] == 5.0
    assert sum(found.cpu_s.values()) == 23.0


def test_corner_figures_equal_either_way(calls):
    alone, whole = figures.measure(Setting, drift=False), figures.measure(Setting)
    for name in LINK[:-1] + LINE + BACK:
        assert getattr(alone, name) == getattr(whole, name)
