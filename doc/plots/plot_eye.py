"""Plot the lane's DQ eyes from a lane run folder to doc/plots/eye_tt.png."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from outdrift import eye, lane, prbs, spicedata  # noqa: E402
OUTPUT = ROOT / "doc" / "plots" / "eye_tt.png"


def fold(axis, time, volts, start, count, title, unit_scale, unit):
    for index in range(count):
        left = start + (index - 0.5) * lane.UI
        inside = (time >= left) & (time <= left + 2 * lane.UI)
        axis.plot((time[inside] - left) * 1e12, volts[inside] * unit_scale, color="tab:blue",
                  linewidth=0.4, alpha=0.5)
    axis.set_title(title, fontsize=9)
    axis.set_xlabel("time (ps)", fontsize=8)
    axis.set_ylabel(unit, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "lane" / "tt"
    waves = spicedata.read(folder / "lane.txt", ["dq_pad_rx", "dq_rxp"])
    time = waves["scale"]
    data = prbs.prbs7(lane.DATA_BYTES * 8)
    after = lane.FIRST_EDGE + lane.IDLE_BYTES * lane.BYTE
    ones = np.nonzero(data == 1)[0]
    pad_start = eye.first_rise(time, waves["dq_pad_rx"], 0.14, after) - ones[0] * lane.UI
    rx_start = eye.first_rise(time, waves["dq_rxp"], 0.9, after) - ones[0] * lane.UI
    figure, axes = pyplot.subplots(1, 2, figsize=(7.5, 3.0), dpi=80)
    fold(axes[0], time, waves["dq_pad_rx"], pad_start, len(data), "DQ receiver pad", 1e3, "mV")
    fold(axes[1], time, waves["dq_rxp"], rx_start, len(data), "DQ receiver output", 1.0, "V")
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main()
