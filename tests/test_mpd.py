import numpy as np
import pytest

from outdrift import mpd

UI = mpd.UI
VDD = 1.8


def square(time, first_rise, high, low, edge=40e-12):
    """A clock from first_rise with the given high and low times and linear edges."""
    volts = np.zeros_like(time)
    moment = first_rise
    while moment < time[-1]:
        volts += np.clip((time - moment) / edge + 0.5, 0.0, 1.0)
        volts -= np.clip((time - moment - high) / edge + 0.5, 0.0, 1.0)
        moment += high + low
    return volts * VDD


def table(file, lag_rise, lag_fall, duty=0.0, mpd_r=0.0, mpd_f=VDD, stop=24e-9):
    """outd with a duty error, outm with its own rising and falling lags, flat detector outputs."""
    time = np.arange(0.0, stop, 1e-12)
    high, low = UI + duty, UI - duty
    outd = square(time, 2.3e-9, high, low)
    outm = square(time, 2.3e-9 + lag_rise, high + lag_fall - lag_rise, low - lag_fall + lag_rise)
    columns = np.column_stack([time, np.full_like(time, VDD), outd, outm,
                               np.full_like(time, mpd_r), np.full_like(time, mpd_f)])
    np.savetxt(file, columns, header="time v(vdd) v(outd) v(xsdl.outm) v(mpd_r) v(mpd_f)",
               comments="")
    return file


# MEASUREMENT

def test_lags_and_duty_known_answer(tmp_path):
    figures = mpd.measure(table(tmp_path / "t.txt", 480e-12, 530e-12, duty=12e-12), VDD)
    assert figures["lag_rise"] == pytest.approx(480e-12, abs=0.2e-12)
    assert figures["lag_fall"] == pytest.approx(530e-12, abs=0.2e-12)
    assert figures["duty_error"] == pytest.approx(12e-12, abs=0.2e-12)
    assert figures["mpd_r"] == 0 and figures["mpd_f"] == 1


def test_swapped_edges_and_levels(tmp_path):
    figures = mpd.measure(table(tmp_path / "t.txt", 530e-12, 480e-12, duty=-12e-12, mpd_r=VDD,
                                mpd_f=0.0), VDD)
    assert figures["lag_rise"] == pytest.approx(530e-12, abs=0.2e-12)
    assert figures["lag_fall"] == pytest.approx(480e-12, abs=0.2e-12)
    assert figures["duty_error"] == pytest.approx(-12e-12, abs=0.2e-12)
    assert figures["mpd_r"] == 1 and figures["mpd_f"] == 0


def test_negative_lag_reads_right(tmp_path):
    figures = mpd.measure(table(tmp_path / "t.txt", -30e-12, -20e-12), VDD)
    assert figures["lag_rise"] == pytest.approx(-30e-12, abs=0.2e-12)
    assert figures["lag_fall"] == pytest.approx(-20e-12, abs=0.2e-12)


def test_undecided_detector_fails(tmp_path):
    with pytest.raises(ValueError):
        mpd.measure(table(tmp_path / "t.txt", 500e-12, 500e-12, mpd_r=0.5 * VDD), VDD)


def test_missing_column_fails(tmp_path):
    file = table(tmp_path / "t.txt", 500e-12, 500e-12)
    text = file.read_text().replace("v(mpd_f)", "v(other)", 1)
    file.write_text(text)
    with pytest.raises(ValueError):
        mpd.measure(file, VDD)


def test_garbled_or_short_table_fails(tmp_path):
    file = tmp_path / "t.txt"
    file.write_text("time v(vdd) v(outd) v(xsdl.outm) v(mpd_r) v(mpd_f)\n0 1.8 0 0 0 nan?\n")
    with pytest.raises(ValueError):
        mpd.measure(file, VDD)
    with pytest.raises(ValueError):
        mpd.measure(table(tmp_path / "s.txt", 500e-12, 500e-12, stop=19e-9), VDD)
    with pytest.raises(OSError):
        mpd.measure(tmp_path / "none.txt", VDD)


# SEARCH

def fake_run(step, offset, flip_r, flip_f, calls):
    """Figures of a run at a code: lags grow by step a code; each flop flips at its own lag."""
    def run(code):
        calls.append(code)
        lag = offset + code * step
        return {"lag_rise": lag, "lag_fall": lag, "duty_error": 0.0,
                "mpd_r": int(lag > flip_r), "mpd_f": int(lag <= flip_f)}
    return run


def test_bisection_of_a_known_step():
    calls = []
    search = mpd.Search(fake_run(5e-12, 10e-12, 493e-12, 512e-12, calls))
    flips = search.flips()
    # mpd_r flips between the lags 490 and 495 ps, mpd_f between 510 and 515 ps
    assert flips == {"mpd_r": (96, 97), "mpd_f": (100, 101)}
    assert len(calls) == len(set(calls)) and len(calls) < 20
    figures = mpd.report(search, flips)
    assert figures["mpd_r_flip_ps"] == pytest.approx(492.5, abs=1e-6)
    assert figures["mpd_f_flip_ps"] == pytest.approx(512.5, abs=1e-6)
    assert figures["step_mean_ps"] == pytest.approx(5.0, abs=1e-6)
    assert figures["mpd_r_lag_early_codes_ps"] == pytest.approx(480.0, abs=1e-6)


def test_flip_found_far_from_the_estimate():
    # the flops flip far from one UI: the bracket widens to find them
    calls = []
    flips = mpd.Search(fake_run(4e-12, 0.0, 398e-12, 615e-12, calls)).flips()
    assert flips == {"mpd_r": (99, 100), "mpd_f": (153, 154)}


def test_flip_in_both_orders_of_sense():
    calls = []
    run = fake_run(5e-12, 0.0, 500e-12, 500e-12, calls)
    assert mpd.Search(run).flips() == {"mpd_r": (100, 101), "mpd_f": (100, 101)}

    def swapped(code):
        figures = run(code)
        figures["mpd_r"], figures["mpd_f"] = figures["mpd_f"], figures["mpd_r"]
        return figures

    # a flop of the wrong sense never reads early at the low end, and that is an error
    with pytest.raises(ValueError):
        mpd.Search(swapped).flips()


def test_no_growth_fails():
    def run(code):
        return {"lag_rise": 0.0, "lag_fall": 0.0, "duty_error": 0.0, "mpd_r": 0, "mpd_f": 1}
    with pytest.raises(ValueError):
        mpd.Search(run).flips()


def test_run_without_table_fails(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "ngspice done\n"
        stderr = ""

    # ngspice that exits cleanly and writes no table
    monkeypatch.setattr(mpd.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(mpd.SimulationError):
        mpd.run("tt", 90, tmp_path / "code_090")
    assert ".param codem=90\n" in (tmp_path / "code_090" / mpd.DECK.name).read_text()
