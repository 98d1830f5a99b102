"""Plot the model's bathtub at the samplers for the committed tt and ss_cold block figures, at the
codes the model places at the eye centre, to doc/plots/bathtub.png."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import cases, figures  # noqa: E402
from model.link import Link  # noqa: E402
from outdrift.lanedeck import UI  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "bathtub.png"
CORNERS = ("tt", "ss_cold")


def main():
    fig, axis = pyplot.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        path = ROOT / "tests" / "cases" / f"figures_{corner}.json"
        if not path.exists():
            print(f"no figures at {path}", file=sys.stderr)
            return 1
        loaded = figures.load(path)
        codes = cases.centre_codes(Link(loaded, 1))
        offsets, rate, sigma = cases.bathtub(loaded, codes)
        margin = cases.margin_at(offsets, rate)
        axis.semilogy(offsets / UI, np.maximum(rate, 1e-30),
                      label=f"{corner}: margin {margin / UI:.3f} UI, sigma {sigma * 1e12:.1f} ps")
    axis.axhline(cases.TARGET_BER, color="gray", linestyle="--", linewidth=0.8)
    axis.set_ylim(1e-20, 1)
    axis.set_xlim(-0.6, 0.6)
    axis.set_xlabel("sampling point from the placed codes (UI)")
    axis.set_ylabel("error rate, model estimate")
    axis.legend(fontsize=7)
    axis.set_title("Bathtub at the samplers, model (PRBS7 crossings, Gaussian jitter)", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUTPUT, dpi=110)
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
