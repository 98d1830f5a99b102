"""Crossing shift between two runs of one deck: how far a simulator setting moves the edges.

    python -m outdrift.wavecompare BEFORE.txt AFTER.txt --threshold 0.9 [--node NAME=VOLTS ...]

Both files are wrdata tables of the same saved nodes. Every crossing of every node, in both
directions, is paired with the crossing of the same node and direction nearest to it in the
other run; the figure is the largest shift of any pair.
"""

import argparse
import sys

import numpy as np

from outdrift import eye, spicedata

PAIRING = 100e-12          # a crossing further than this from every crossing of the other run is lost


def crossing_shift(time_a, volts_a, time_b, volts_b, threshold):
    """Largest shift between the crossings of one node in two runs, and how many were paired.
    Both runs must cross the same number of times in each direction, each crossing within
    PAIRING of its partner, or the runs differ by more than a shift."""
    worst, count = 0.0, 0
    for rising in (True, False):
        first = eye.crossings(time_a, volts_a, threshold, rising)
        second = eye.crossings(time_b, volts_b, threshold, rising)
        if len(first) != len(second):
            raise ValueError(f"{len(first)} crossings against {len(second)}")
        if not len(first):
            continue
        shift = np.abs(second - first)
        if shift.max() > PAIRING:
            raise ValueError(f"a crossing moved by {shift.max() * 1e12:.1f} ps: not the same edge")
        worst, count = max(worst, float(shift.max())), count + len(first)
    return worst, count


def compare(before, after, thresholds, default):
    """Largest crossing shift of each node common to two wrdata tables. `thresholds` maps a node
    to its threshold, others take `default`. A node that never crosses in either run fails."""
    names = [name for name in _names(before) if name in set(_names(after))]
    if not names:
        raise ValueError("the two tables share no node")
    first = spicedata.read(before, names)
    second = spicedata.read(after, names)
    figures = {}
    for name in names:
        shift, count = crossing_shift(first["scale"], first[name], second["scale"], second[name],
                                      thresholds.get(name, default))
        if not count:
            raise ValueError(f"{name} never crosses its threshold")
        figures[name] = (shift, count)
    return figures


def _names(path):
    with open(path) as handle:
        header = handle.readline().split()
    return [name.lower() for name in header[1:] if "#branch" not in name.lower()]


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("--threshold", type=float, required=True)
    parser.add_argument("--node", action="append", default=[], help="NAME=VOLTS")
    args = parser.parse_args()
    thresholds = {}
    for item in args.node:
        name, _, volts = item.partition("=")
        thresholds[name.lower()] = float(volts)
    try:
        figures = compare(args.before, args.after, thresholds, args.threshold)
    except (ValueError, OSError) as error:
        print(f"compare failed: {error}", file=sys.stderr)
        return 1
    for name, (shift, count) in figures.items():
        print(f"{name}: {count} crossings, largest shift {shift * 1e12:.3f} ps")
    worst = max(shift for shift, _ in figures.values())
    print(f"largest_shift_ps = {worst * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
