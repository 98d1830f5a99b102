"""Plot the model's bathtub at the samplers, at the codes the logic trained, from the bathtub.json
that the model bench writes into its run folder, to doc/plots/bathtub.png."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "doc" / "plots" / "bathtub.png"
RUNS = ROOT / "build" / "signoff" / "outdriftslice.sim.model" / "spec" / "model"
CORNERS = ("tt", "ss_cold")
TARGET_BER = 1e-12
UI = 500e-12
KEYS = ("corner", "codes", "margin_1e12_ui", "sigma_s", "offsets_s", "rate")


def read(path):
    """A bench's bathtub file; every key there, offsets and rates of one length."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    offsets, rate = np.asarray(table["offsets_s"]), np.asarray(table["rate"])
    if offsets.ndim != 1 or offsets.shape != rate.shape or len(offsets) < 3:
        raise ValueError(f"{path}: offsets and rates do not pair")
    return table, offsets, rate


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="*", help="bathtub.json files of model bench runs "
                        "(default: the tt and ss_cold runs of signoff sim)")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args()
    files = args.files or [RUNS / corner / "bathtub.json" for corner in CORNERS]
    fig, axis = pyplot.subplots(figsize=(6, 3.6))
    for path in files:
        try:
            table, offsets, rate = read(path)
        except ValueError as error:
            print(error, file=sys.stderr)
            return 1
        codes = table["codes"]
        label = (f"{table['corner']}: margin {table['margin_1e12_ui']:.3f} UI, sigma "
                 f"{table['sigma_s'] * 1e12:.1f} ps, codes {codes['fine_d']}/"
                 f"{codes['fine_e']}/{codes['fine_m']} on tap {codes['sel_d']}")
        axis.semilogy(offsets / UI, np.maximum(rate, 1e-30), label=label)
    axis.axhline(TARGET_BER, color="gray", linestyle="--", linewidth=0.8)
    axis.set_ylim(1e-20, 1)
    axis.set_xlim(-0.6, 0.6)
    axis.set_xlabel("sampling point from the trained codes (UI)")
    axis.set_ylabel("error rate, model estimate")
    axis.legend(fontsize=7)
    axis.set_title("Bathtub at the samplers, model bench at the logic's codes", fontsize=9)
    fig.tight_layout()
    fig.savefig(args.output, dpi=110)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
