"""Check the channel's transient pulse response against the inverse FFT of its S21."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from outdrift.spice import SimulationError, run_log_figures

S21_FILE = "channel_s21.txt"
PULSE_FILE = "channel_pulse.txt"
STEP = 1e-12  # time grid of the inverse FFT


class ChannelDataError(ValueError):
    pass


def read_columns(path, count):
    """Numeric columns of an ngspice wrdata file with its vector names on the first line."""
    path = Path(path)
    if not path.is_file():
        raise ChannelDataError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not any(word[0].isalpha() for word in lines[0].split()):
        raise ChannelDataError(f"{path}: the first line must name the vectors")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ChannelDataError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != count or len(table) < 16:
        raise ChannelDataError(f"{path}: expected {count} columns and at least 16 rows")
    if not np.all(np.isfinite(table)):
        raise ChannelDataError(f"{path}: values that are not finite")
    return table.T


def read_s21(path):
    frequency, real, imaginary = read_columns(path, 3)
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or step <= 0 or not np.allclose(np.diff(frequency), step, rtol=1e-6):
        raise ChannelDataError(f"{path}: the sweep must be linear and start at DC")
    if imaginary[0] != 0:
        raise ChannelDataError(f"{path}: S21 at DC is not real")
    return frequency, real + 1j * imaginary


def read_pulse(path):
    time, incident, response = read_columns(path, 3)
    if time[0] != 0 or np.any(np.diff(time) <= 0):
        raise ChannelDataError(f"{path}: time must start at 0 and rise")
    return time, incident, response


def predicted_response(frequency, s21, time, incident):
    """Response to the incident wave by inverse FFT of S21 times its spectrum, on the given times.

    The FFT period is 1 / (frequency step), so the response must have settled within it. Bins above
    the last swept frequency are taken as zero.
    """
    period = 1.0 / (frequency[1] - frequency[0])
    if time[-1] >= period:
        raise ChannelDataError("the transient is longer than the FFT period")
    count = int(round(period / STEP))
    count += count % 2
    grid = np.arange(count) * (period / count)
    # The incident wave is piecewise linear between the solver's points and is held after the last.
    wave = np.interp(grid, time, incident)
    spectrum = np.fft.rfft(wave)
    if len(frequency) > len(spectrum):
        raise ChannelDataError("the sweep reaches beyond the Nyquist rate of the FFT grid")
    transfer = np.zeros(len(spectrum), dtype=complex)
    transfer[:len(s21)] = s21
    return np.interp(time, grid, np.fft.irfft(spectrum * transfer, count))


def pulse_error_pct(folder):
    frequency, s21 = read_s21(Path(folder) / S21_FILE)
    time, incident, response = read_pulse(Path(folder) / PULSE_FILE)
    peak = np.max(np.abs(response))
    if peak <= 0:
        raise ChannelDataError("the transient response is flat")
    predicted = predicted_response(frequency, s21, time, incident)
    return 100.0 * np.max(np.abs(predicted - response)) / peak


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the channel deck (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    try:
        error = pulse_error_pct(args.folder)
        usage = run_log_figures(args.folder)
    except (ChannelDataError, SimulationError) as failure:
        print(f"channel: {failure}", file=sys.stderr)
        return 1
    print(f"pulse_error_pct = {error:.4g}")
    print(f"cpu_s = {usage['cpu_s']:.1f}")
    print(f"peak_mb = {usage['peak_mb']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
