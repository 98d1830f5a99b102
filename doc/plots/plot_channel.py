"""Plot the insertion loss of the DQ line to doc/plots/channel_loss.png."""

import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "plots" / "channel"
OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"

DECK = f"""DQ line S21 for the loss plot
.option num_threads=1
.include {ROOT / "benches" / "lib" / "channel.spice"}
Vsource source 0 dc 0 ac 2
Rsource source near 40
Xline near far line_dq
Rload far 0 40
.control
set wr_singlescale
ac dec 100 10meg 5g
let s21 = v(far)
wrdata s21.txt s21
.endc
.end
"""


def simulate():
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "s21.sp").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "s21.sp"], cwd=FOLDER, capture_output=True, text=True)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        sys.exit(f"ngspice failed:\n{result.stdout}{result.stderr}")
    frequency, real, imaginary = np.loadtxt(FOLDER / "s21.txt", unpack=True)
    return frequency, 20 * np.log10(np.abs(real + 1j * imaginary))


def main():
    frequency, gain = simulate()
    at_1g = np.interp(9.0, np.log10(frequency), gain)

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(frequency, gain, color="tab:blue", label="DQ line, 40 ohm at both ends")
    axes.axvline(1e9, color="grey", linestyle=":", linewidth=1)
    axes.plot([1e9], [at_1g], "o", color="tab:red")
    axes.annotate(f"{at_1g:.2f} dB at 1 GHz", (1e9, at_1g), xytext=(-110, -30),
                  textcoords="offset points", arrowprops=dict(arrowstyle="-", color="tab:red"))
    axes.set_xlim(1e7, 5e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("S21 (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
