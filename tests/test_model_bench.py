import math
import json

import pytest

from model import bench
from model.ideal import ideal
from outdrift import train


def test_cal_fail_is_a_closed_eye_and_a_broken_run_an_error(monkeypatch, tmp_path):
    class Stub:
        folder = tmp_path

    for error, expected in ((train.CalibrationFailure("cal_fail after 12450 words"),
                             bench.CalibrationFailed),
                            (train.CalibrationFailure("not trained after 9 words"),
                             bench.CalibrationFailed),
                            (train.TrainingError("cal_fail after a broken run"),
                             train.TrainingError)):
        def broken(*args, error=error, **kwargs):
            raise error
        monkeypatch.setattr(train, "train", broken)
        with pytest.raises(expected):
            bench.trained_codes(ideal(), Stub())


def test_closed_eye_fails_every_row():
    result = bench.closed_eye(ideal(), "cal_fail after 1 words", 0.0)
    assert result["drift_margin_ui"] == 0.0 and result["margin_1e12_ui"] == 0.0
    assert result["idle_burst_errors"] == 256 and result["training_failed"] == 1


def test_plot_reads_only_whole_bathtub_files(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("plot_bathtub", "doc/plots/plot_bathtub.py")
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)
    path = tmp_path / "bathtub.json"
    table = {"corner": "tt", "codes": {"sel_d": 0, "fine_d": 60, "sel_e": 0, "fine_e": 90,
                                       "fine_m": 120},
             "margin_1e12_ui": 0.3, "sigma_s": 2e-12, "offsets_s": [-1e-10, 0.0, 1e-10],
             "rate": [0.5, 1e-20, 0.5]}
    path.write_text(json.dumps(table))
    assert plot.read(path)[0]["margin_1e12_ui"] == 0.3
    path.write_text(json.dumps(dict(table, rate=[0.5, 1e-20])))
    with pytest.raises(ValueError):
        plot.read(path)
    path.write_text("{")
    with pytest.raises(ValueError):
        plot.read(path)
    with pytest.raises(ValueError):
        plot.read(tmp_path / "none.json")


def test_ber_assumptions_printed_beside_the_margin(monkeypatch, capsys):
    import dataclasses
    figures = dataclasses.replace(ideal(), pad_slew_rise=2e9, pad_slew_fall=-1e9,
                                  aperture=4e-12)
    result = bench.closed_eye(figures, "cal_fail after 1 words", 0.0)
    monkeypatch.setattr(bench, "Setting", lambda *args: None)
    monkeypatch.setattr(bench, "run", lambda setting: result)
    monkeypatch.setattr(bench.sys, "argv", ["model.bench", "--corner", "tt"])
    assert bench.main() == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    names = [name for name, _ in lines]
    values = dict(lines)
    start = names.index("margin_1e12_ui")
    assert names[start:start + 7] == ["margin_1e12_ui", "ber_rj_ps", "ber_noise_mv",
                                      "ber_noise_ps", "ber_aperture_ps", "ber_sigma_ps",
                                      "ber_target"]
    assert float(values["ber_rj_ps"]) == pytest.approx(2.0)
    assert float(values["ber_noise_mv"]) == pytest.approx(2.0)
    assert float(values["ber_noise_ps"]) == pytest.approx(2.0)
    assert float(values["ber_aperture_ps"]) == pytest.approx(4.0)
    assert float(values["ber_sigma_ps"]) == pytest.approx(math.sqrt(4 + 4 + 16))
    assert float(values["ber_target"]) == pytest.approx(1e-12)
    # the figures printed before are all still there, once each
    for name in ("drift_margin_ui", "idle_burst_errors", "model_eye_rx_ui",
                 "model_eye_sampler_ui", "clock_jitter_ps", "pad_noise_mv", "cpu_s"):
        assert names.count(name) == 1
