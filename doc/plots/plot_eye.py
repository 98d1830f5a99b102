"""Plot the lane's DQ eyes at the receiver output and at the samplers, at tt and ss_cold, from
lane run folders, to doc/plots/eyes.png."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from outdrift import eye, lanedeck, prbs, spicedata  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "eyes.png"
UI = lanedeck.UI
CORNERS = ("tt", "ss_cold")


def fold(axis, time, volts, start, count, title, unit):
    for index in range(count):
        left = start + (index - 0.5) * UI
        inside = (time >= left) & (time <= left + 2 * UI)
        axis.plot((time[inside] - left) * 1e12, volts[inside], color="tab:blue",
                  linewidth=0.4, alpha=0.5)
    axis.set_title(title, fontsize=9)
    axis.set_xlabel("time (ps)", fontsize=8)
    axis.set_ylabel(unit, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)


def main():
    folders = [Path(argument) for argument in sys.argv[1:]] or [ROOT / "build" / "lane" / corner
                                                                for corner in CORNERS]
    if len(folders) != len(CORNERS):
        raise SystemExit(f"give {len(CORNERS)} lane folders, for {', '.join(CORNERS)}")
    data = prbs.prbs7(lanedeck.DATA_BYTES * 8)
    ones = np.nonzero(data == 1)[0]
    figure, axes = pyplot.subplots(len(CORNERS), 2, figsize=(7.5, 5.6), dpi=80)
    for row, (corner, folder) in enumerate(zip(CORNERS, folders)):
        waves = spicedata.read(folder / "lane.txt", ["dq_rxp", "dq", "dqb"])
        time = waves["scale"]
        half = float(waves["dq_rxp"].max()) / 2
        difference = waves["dq"] - waves["dqb"]
        # both windows open after the transmitter's power-up pulse, as in the lane bench
        quiet = lanedeck.preamble_at_pad() - 1e-9
        rx_start = eye.first_rise(time, waves["dq_rxp"], half, quiet) - ones[0] * UI
        rx_first = eye.first_rise(time, waves["dq_rxp"], half, quiet)
        sampler_first = eye.first_rise(time, difference, 0.0, rx_first + 1e-9)
        sampler_start = sampler_first - ones[0] * UI
        fold(axes[row][0], time, waves["dq_rxp"], rx_start, len(data),
             f"DQ receiver output, {corner}", "V")
        fold(axes[row][1], time, difference, sampler_start, len(data),
             f"samplers' input dq − dqb, {corner}", "V")
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main()
