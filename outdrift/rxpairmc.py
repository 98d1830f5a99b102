"""Summary of the receiver pair's mismatch samples from a `signoff sim ... rx_pair --samples N` run.

Each sample folder (CORNER_sample_K) holds the post script's figures (post.log, outdrift.rxpair).
The summary is the worst sample's mismatch and where it is, the mean and standard deviation of the
rising and falling DQS-minus-DQ mismatch, the count of samples over the row's limit, and the
runs' CPU seconds and largest program size. Every sample from 1 to N must be there with every
figure, or the summary fails.

    python3 -m outdrift.rxpairmc build/long/rx_pair300/spec/rx_pair --samples 300
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

LIMIT_PS = 25.0     # row rx_mismatch
FIGURES = ("mismatch_rise_ps", "mismatch_fall_ps", "mismatch_ps", "cpu_s", "peak_mb")
FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")


class SampleError(ValueError):
    pass


def read_post(path):
    """The figures of one sample's post.log; each must be there once and finite."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in FIGURES:
            if name.strip() in found:
                raise SampleError(f"{path}: {name.strip()} is given twice")
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise SampleError(f"{path}: unreadable line {line.strip()}") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SampleError(f"{path}: no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise SampleError(f"{path}: a figure that is not finite")
    return found


def samples(folder):
    """{sample index: figures} of every sample folder under the bench's folder, one corner."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SampleError(f"{folder} is missing")
    found, seen_corners = {}, set()
    for entry in sorted(folder.iterdir()):
        match = FOLDER.match(entry.name)
        if not match or not entry.is_dir():
            continue
        seen_corners.add(match["corner"])
        found[int(match["index"])] = read_post(entry / "post.log")
    if len(seen_corners) > 1:
        raise SampleError(f"{folder} holds samples of corners {sorted(seen_corners)}")
    if not found:
        raise SampleError(f"{folder} holds no sample")
    return found


def summary(found, expected, limit=LIMIT_PS):
    """Worst sample and the spread over samples 1 to `expected`, which must all be there."""
    missing = sorted(set(range(1, expected + 1)) - set(found))
    extra = sorted(set(found) - set(range(1, expected + 1)))
    if missing or extra:
        raise SampleError(f"samples missing {missing[:10]}, extra {extra[:10]} against 1 to {expected}")
    indices = sorted(found)
    worst = max(indices, key=lambda index: found[index]["mismatch_ps"])
    rise = np.array([found[index]["mismatch_rise_ps"] for index in indices])
    fall = np.array([found[index]["mismatch_fall_ps"] for index in indices])
    return {
        "samples": len(indices),
        "mismatch_worst_ps": found[worst]["mismatch_ps"],
        "mismatch_worst_sample": worst,
        "mismatch_rise_mean_ps": float(rise.mean()), "mismatch_rise_sd_ps": float(rise.std(ddof=1)),
        "mismatch_fall_mean_ps": float(fall.mean()), "mismatch_fall_sd_ps": float(fall.std(ddof=1)),
        "samples_over_limit": sum(found[index]["mismatch_ps"] > limit for index in indices),
        "cpu_s": sum(found[index]["cpu_s"] for index in indices),
        "peak_mb": max(found[index]["peak_mb"] for index in indices),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the bench's folder of sample runs")
    parser.add_argument("--samples", type=int, default=300)
    args = parser.parse_args(argv)
    try:
        result = summary(samples(args.folder), args.samples)
    except SampleError as failure:
        print(f"rxpairmc: {failure}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
