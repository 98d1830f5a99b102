import pytest

from outdrift import train

GOOD = {"sel_d": 1, "fine_d": 60, "sel_e": 1, "fine_e": 115, "fine_m": 170, "bit_offset": 11,
        "words": 3600, "status": 0x03}


def test_a_trained_result_passes():
    assert train.check_result(dict(GOOD))["fine_m"] == 170


def test_cal_fail_raises():
    with pytest.raises(train.CalibrationFailure, match="cal_fail"):
        train.check_result(dict(GOOD, status=0x04))


def test_not_trained_raises():
    with pytest.raises(train.CalibrationFailure, match="not trained"):
        train.check_result(dict(GOOD, status=0x20))


def test_a_broken_run_raises():
    with pytest.raises(train.TrainingError):
        train.check_result(None)
    with pytest.raises(train.TrainingError, match="broke") as caught:
        train.check_result(dict(GOOD, error="HarnessError: rclk schedule fell behind"))
    assert not isinstance(caught.value, train.CalibrationFailure)


@pytest.mark.parametrize("key", ["fine_m", "bit_offset", "status"])
def test_a_result_without_a_figure_raises(key):
    result = dict(GOOD)
    del result[key]
    with pytest.raises(train.TrainingError, match=key):
        train.check_result(result)


def test_missing_rtl_is_a_bench_error(tmp_path, monkeypatch):
    monkeypatch.setattr(train, "RTL", tmp_path)
    with pytest.raises(train.BenchError):
        train.sources()


def test_train_turns_a_bench_failure_into_a_training_error(tmp_path, monkeypatch):
    import model.figures

    def no_build(*args, **kwargs):
        raise train.BenchError("Icarus build failed")

    monkeypatch.setattr(model.figures, "save", lambda figures, path: None)
    monkeypatch.setattr(train, "run_test", no_build)
    with pytest.raises(train.TrainingError, match="Icarus"):
        train.train(object(), tmp_path)


def test_train_raises_on_a_run_that_wrote_nothing(tmp_path, monkeypatch):
    import model.figures
    monkeypatch.setattr(model.figures, "save", lambda figures, path: None)
    monkeypatch.setattr(train, "run_test", lambda *args, **kwargs: None)
    with pytest.raises(train.TrainingError, match="before it wrote"):
        train.train(object(), tmp_path)
