import subprocess

import numpy as np
import pytest

from outdrift import energy, eye, lanedeck, prbs, spicedata

UI = 500e-12


def nrz(bits, ui, start, rise, low=0.0, high=1.0, step=5e-12):
    """Waveform of bits with linear edges of the given 0-100% rise time, bit 0 starting at start."""
    time = np.arange(0.0, start + (len(bits) + 2) * ui, step)
    levels = np.concatenate(([0], bits, [0])).astype(float)
    edges = start + np.arange(len(levels) - 1) * ui
    volts = np.zeros_like(time)
    for index, edge in enumerate(edges):
        delta = levels[index + 1] - levels[index]
        volts += delta * np.clip((time - edge) / rise, 0.0, 1.0)
    return time, low + (high - low) * volts


# PRBS

def test_prbs7_period_and_balance():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shift))


def test_prbs7_longest_run():
    bits = prbs.prbs7(127)
    runs, current = [], 1
    for left, right in zip(bits[:-1], bits[1:]):
        current = current + 1 if left == right else 1
        runs.append(current)
    assert max(runs) == 7


def test_compare_every_bit_by_position():
    sent = prbs.prbs7(128)
    received = np.concatenate((np.zeros(11, dtype=int), sent, np.zeros(5, dtype=int)))
    assert prbs.compare(received, sent) == (0, 128, 11)
    received[11 + 40] ^= 1
    received[11 + 90] ^= 1
    assert prbs.compare(received, sent) == (2, 128, 11)


def test_compare_counts_bits_not_delivered():
    sent = prbs.prbs7(128)
    # the last five never come out
    tail = np.concatenate((np.zeros(11, dtype=int), sent[:123]))
    assert prbs.compare(tail, sent) == (5, 123, 11)
    # the first byte is lost
    head = np.concatenate((sent[8:], np.zeros(4, dtype=int)))
    assert prbs.compare(head, sent) == (8, 120, -8)
    # lost bits and a wrong bit add up
    tail[11 + 3] ^= 1
    assert prbs.compare(tail, sent) == (6, 123, 11)


def test_compare_inverted_stream_is_mostly_errors():
    sent = prbs.prbs7(128)
    errors, delivered, _ = prbs.compare(1 - sent, sent)
    assert errors > 40
    assert delivered <= 128


def test_compare_empty_or_garbled_stream_fails():
    sent = prbs.prbs7(128)
    with pytest.raises(ValueError):
        prbs.compare(np.array([], dtype=int), sent)
    with pytest.raises(ValueError):
        prbs.compare(np.full(140, 2), sent)
    with pytest.raises(ValueError):
        prbs.compare(sent, np.full(128, 3))


# EYE

def test_eye_of_clean_nrz():
    bits = prbs.prbs7(127)
    time, volts = nrz(bits, UI, 2e-9, 100e-12, high=0.3)
    height, width = eye.measure(time, volts, bits, UI, 1e-9, 0.15)
    assert height == pytest.approx(0.3, abs=2e-3)
    # rising and falling ramps cross mid-swing with the same delay, so the eye is a whole UI
    assert width == pytest.approx(UI, abs=4e-12)


def test_eye_threshold_offset_narrows_and_orders():
    bits = prbs.prbs7(127)
    time, volts = nrz(bits, UI, 2e-9, 200e-12)
    _, centred = eye.measure(time, volts, bits, UI, 1e-9, 0.5)
    _, high_threshold = eye.measure(time, volts, bits, UI, 1e-9, 0.8)
    _, low_threshold = eye.measure(time, volts, bits, UI, 1e-9, 0.2)
    # 0.3 off mid-swing on a 200 ps ramp moves the two crossings 60 ps each, in opposite ways
    assert centred == pytest.approx(UI, abs=4e-12)
    assert high_threshold == pytest.approx(UI - 120e-12, abs=4e-12)
    assert low_threshold == pytest.approx(UI - 120e-12, abs=4e-12)


def test_eye_isi_lowers_height():
    bits = prbs.prbs7(127)
    time, volts = nrz(bits, UI, 2e-9, 50e-12, high=0.3)
    tau = 300e-12
    smooth = np.empty_like(volts)
    smooth[0] = volts[0]
    step = time[1] - time[0]
    for index in range(1, len(volts)):
        smooth[index] = smooth[index - 1] + (volts[index] - smooth[index - 1]) * step / tau
    clean_height, _ = eye.measure(time, volts, bits, UI, 1e-9, 0.15)
    height, width = eye.measure(time, smooth, bits, UI, 1e-9, 0.15)
    # a lone bit after a long run reaches 1 - exp(-UI/tau) of the step
    expected = 0.3 * (1 - 2 * np.exp(-UI / tau))
    assert height == pytest.approx(expected, rel=0.1)
    assert height < 0.7 * clean_height
    assert 0 < width < UI - 50e-12


def test_eye_inverted_waveform_is_closed():
    bits = prbs.prbs7(127)
    time, volts = nrz(bits, UI, 2e-9, 100e-12)
    grid, opening, margin = eye.scan(time, 1 - volts, bits, UI, 2e-9, 2.5e-9, 0.5)
    assert opening.max() < 0
    assert eye.width(grid, margin) == 0.0


def test_eye_missing_coverage_fails():
    bits = prbs.prbs7(127)
    time, volts = nrz(bits, UI, 2e-9, 100e-12)
    keep = time < 30e-9
    with pytest.raises(ValueError):
        eye.measure(time[keep], volts[keep], bits, UI, 1e-9, 0.5)
    with pytest.raises(ValueError):
        eye.measure(time, np.zeros_like(volts), bits, UI, 1e-9, 0.5)


def test_eye_width_run_at_window_end_fails():
    grid = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        eye.width(grid, np.array([1, 1, 1, -1, -1, -1, -1, -1, -1, -1, -1]))
    assert eye.width(grid, np.array([-1, 1, 1, 1, -1, -1, 1, -1, -1, -1, -1])) == pytest.approx(0.3)
    assert eye.width(grid, np.array([-1, 1, -1, -1, -1, 1, 1, 1, -1, -1, -1])) == pytest.approx(0.3)


# ENERGY

def test_energy_of_constant_and_ramp():
    time = np.linspace(0, 10e-9, 101)
    assert energy.integrate(time, np.full_like(time, 2e-3), 1e-9, 6e-9) == pytest.approx(10e-12)
    ramp = time * 1e6
    assert energy.integrate(time, ramp, 0.0, 10e-9) == pytest.approx(0.5 * 10e-3 * 10e-9)
    assert energy.integrate(time, ramp, 2.05e-9, 4.05e-9) == pytest.approx(
        0.5 * 1e6 * (4.05e-9 ** 2 - 2.05e-9 ** 2))


def test_supply_power_sign():
    current = np.array([-1e-3, -2e-3])
    power = energy.supply_power([np.array([1.8, 1.8]), np.array([0.6, 0.6])],
                                [current, current / 2])
    assert power == pytest.approx([1.8e-3 + 0.3e-3, 3.6e-3 + 0.6e-3])


def test_energy_bad_window_or_input_fails():
    time = np.linspace(0, 10e-9, 101)
    power = np.ones_like(time)
    with pytest.raises(ValueError):
        energy.integrate(time, power, 6e-9, 1e-9)
    with pytest.raises(ValueError):
        energy.integrate(time, power, 1e-9, 20e-9)
    power[5] = np.nan
    with pytest.raises(ValueError):
        energy.integrate(time, power, 1e-9, 6e-9)


def test_part_energies_known_currents_in_both_orders():
    time = np.linspace(0, 10e-9, 101)
    rails = {"sdl": {"vdd": 1.8}, "drv": {"vdd": 1.8, "vddq": 0.6}}
    currents = {("sdl", "vdd"): np.full_like(time, -2e-3),
                ("drv", "vdd"): np.full_like(time, -1e-3),
                ("drv", "vddq"): np.full_like(time, -4e-3)}
    found = energy.part_energies(time, rails, currents, 1e-9, 6e-9)
    assert found["sdl"] == pytest.approx(18e-12)
    assert found["drv"] == pytest.approx(21e-12)
    swapped = dict(currents)
    swapped[("sdl", "vdd")], swapped[("drv", "vdd")] = currents[("drv", "vdd")], currents[("sdl", "vdd")]
    found = energy.part_energies(time, rails, swapped, 1e-9, 6e-9)
    assert found["sdl"] == pytest.approx(9e-12)
    assert found["drv"] == pytest.approx(30e-12)


def test_part_energies_missing_source_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        energy.part_energies(time, {"drv": {"vdd": 1.8, "vddq": 0.6}},
                             {("drv", "vdd"): np.ones_like(time)}, 1e-9, 6e-9)
    with pytest.raises(ValueError):
        energy.part_energies(time, {"rx": {}}, {}, 1e-9, 6e-9)


def test_part_source_sign_in_ngspice(tmp_path):
    """A part source of the lane deck feeding 1 kohm from 1.8 V: 3.24 mW, positive."""
    deck = ["part source sign", ".param vdd=1.8 vddq=0.6", "Vip vdd_ip 0 1.8",
            "Viq vddq_ip 0 0.6", lanedeck.part_sources().strip(), "Rload vdd_sdl 0 1k",
            "Rq vddq_drv 0 2k",
            ".tran 0.1n 10n", ".control", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata parts.txt {lanedeck.part_source('sdl', 'vdd')}#branch "
            f"{lanedeck.part_source('drv', 'vddq')}#branch", ".endc", ".end"]
    (tmp_path / "parts.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "parts.sp"], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    names = [f"{lanedeck.part_source('sdl', 'vdd')}#branch", f"{lanedeck.part_source('drv', 'vddq')}#branch"]
    waves = spicedata.read(tmp_path / "parts.txt", names)
    found = energy.part_energies(waves["scale"], {"sdl": {"vdd": 1.8}, "drv": {"vddq": 0.6}},
                                 {("sdl", "vdd"): waves[names[0]], ("drv", "vddq"): waves[names[1]]},
                                 1e-9, 6e-9)
    assert found["sdl"] == pytest.approx(1.8 ** 2 / 1e3 * 5e-9, rel=1e-3)
    assert found["drv"] == pytest.approx(0.6 ** 2 / 2e3 * 5e-9, rel=1e-3)


# WRDATA

def test_wrdata_reader(tmp_path):
    table = tmp_path / "wave.txt"
    table.write_text(" time v(a) i(vdd)\n 0.0 1.0 -2e-3\n 1e-9 0.5 -1e-3\n")
    columns = spicedata.read(table, ["v(a)", "i(vdd)"])
    assert columns["scale"].tolist() == [0.0, 1e-9]
    assert columns["v(a)"].tolist() == [1.0, 0.5]
    with pytest.raises(ValueError):
        spicedata.read(table, ["v(b)"])
    table.write_text(" time v(a)\n 0.0 1.0\n 1e-9 nonsense\n")
    with pytest.raises(ValueError):
        spicedata.read(table, ["v(a)"])
    with pytest.raises(FileNotFoundError):
        spicedata.read(tmp_path / "missing.txt", ["v(a)"])
