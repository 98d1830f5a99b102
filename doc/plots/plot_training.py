"""Plot the codes of the tt training case of the logic bench to doc/plots/training.png."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RESULT = ROOT / "build" / "logic" / "train_worst_tt" / "results" / "train_worst_tt.json"
OUTPUT = ROOT / "doc" / "plots" / "training.png"
STATUS_TRAINED = 1


def read_trace(path):
    """Words and codes of a training case's result: (word, tap, data, edge, master, status)."""
    result = json.loads(Path(path).read_text())
    trace = result.get("trace")
    if not trace:
        raise ValueError(f"{path} holds no training trace")
    rows = [tuple(int(value) for value in row) for row in trace]
    if any(len(row) != 7 for row in rows):
        raise ValueError(f"{path} holds a garbled trace")
    return result, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--result", default=str(RESULT), help="result of train_worst_tt")
    args = parser.parse_args()
    try:
        result, rows = read_trace(args.result)
    except (OSError, ValueError) as error:
        sys.exit(f"no training trace: {error}")
    words = [row[0] for row in rows]
    trained = next((row[0] for row in rows if row[6] & STATUS_TRAINED), None)

    figure, (codes, taps) = pyplot.subplots(2, 1, figsize=(7, 5), dpi=100, sharex=True,
                                            gridspec_kw={"height_ratios": [3, 1]})
    codes.plot(words, [row[2] for row in rows], color="tab:blue", label="data code")
    codes.plot(words, [row[4] for row in rows], color="tab:green", label="edge code")
    codes.plot(words, [row[5] for row in rows], color="tab:red", label="master code")
    taps.step(words, [row[1] for row in rows], where="post", color="black", label="tap")
    for axes in (codes, taps):
        if trained is not None:
            axes.axvline(trained, color="grey", linestyle=":", linewidth=1)
        axes.grid(True, alpha=0.3)
    codes.set_ylabel("fine code")
    codes.set_ylim(0, 255)
    codes.legend(loc="upper right", fontsize=8)
    taps.set_ylabel("tap")
    taps.set_ylim(-0.5, 7.5)
    taps.set_xlabel("word (16 ns)")
    codes.set_title(f"Logic bench case train_worst_tt: RTL in Icarus on the model's link, tt block "
                    f"figures,\nskew {result.get('skew', 0.0) * 1e12:.0f} ps, trained at word "
                    f"{trained} of {words[-1]} (bursts of 128 words)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
