import dataclasses
import json

import pytest

from model import figures
from model.ideal import ideal


def test_save_and_load_round_trip(tmp_path):
    path = tmp_path / "figures.json"
    figures.save(ideal(), path)
    loaded = figures.load(path)
    assert loaded == ideal()
    assert isinstance(loaded.drift[0], figures.DriftPoint)


def written(tmp_path, change):
    table = dataclasses.asdict(ideal())
    change(table)
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(table))
    return path


def test_missing_figure_fails(tmp_path):
    path = written(tmp_path, lambda table: table.pop("rx_rise"))
    with pytest.raises(figures.FigureError, match="rx_rise"):
        figures.load(path)


def test_garbled_figures_fail(tmp_path):
    cases = [
        lambda table: table.update(rx_fall="fast"),
        lambda table: table.update(rx_fall=float("nan")),
        lambda table: table.update(sdl_rise=table["sdl_rise"][:-1]),
        lambda table: table.update(sdl_fall=table["sdl_fall"][::-1]),
        lambda table: table.update(tap_rise=[0.0] + table["tap_rise"][:0:-1]),
        lambda table: table.update(pad_slew_rise=-1e9),
        lambda table: table.update(decision_d=1e-6),
        lambda table: table["drift"][0].pop("tap7_rise"),
        lambda table: table.update(phase_d=[0.0, 0.0, 0.0]),
        lambda table: table.update(deser_low=1e-9),
    ]
    for change in cases:
        with pytest.raises(figures.FigureError):
            figures.load(written(tmp_path, change))


def test_unreadable_or_missing_file_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.load(tmp_path / "none.json")
    path = tmp_path / "bad.json"
    path.write_text("{ not json")
    with pytest.raises(figures.FigureError):
        figures.load(path)


def test_committed_figures_load():
    for corner in ("tt", "ss_cold", "ff_hot"):
        loaded = figures.load(f"tests/cases/figures_{corner}.json")
        assert loaded.corner == corner
        assert loaded.generated_by.startswith("python3 -m model.figures --corner " + corner)


def test_interpolated_delay_and_codes_per_ui():
    known = ideal()
    assert known.sdl_delay(16, True) == pytest.approx(3e-9 + 16 * 5e-12)
    assert known.per_ui() == pytest.approx(100.0)
    with pytest.raises(figures.FigureError):
        known.sdl_delay(256, True)


def test_drift_points_of_the_corners():
    class Setting:
        corner, vdd = "ss_cold", 1.71
    assert figures.drift_settings(Setting) == [(105.0, 1.71), (-40.0, 1.8)]
    Setting.corner, Setting.vdd = "ff_hot", 1.89
    assert figures.drift_settings(Setting) == [(-40.0, 1.89), (105.0, 1.8)]
    Setting.corner, Setting.vdd = "tt", 1.8
    assert figures.drift_settings(Setting) == [(-40.0, 1.8), (27.0, 1.71), (27.0, 1.89)]
