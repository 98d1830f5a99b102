"""Delay mismatch of the DQ and DQS receivers on one pad, from the table that benches/rx_pair.sp writes.

Output edge k of each receiver belongs to pad edge k. Every pad edge must have exactly one output
edge of the same direction on each receiver, later than the pad edge by no more than MAX_DELAY,
or the run fails. The mismatch is the DQS delay less the DQ delay, averaged over the rising and
over the falling pad edges, and the figure is the larger magnitude of the two.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from outdrift import eye, spicedata
from outdrift.spice import SimulationError, run_log_figures

TABLE = "rxpair.txt"
PAD, VREF, DQ, DQS, VDD = "v(pad_rx)", "v(vref)", "v(dq_p)", "v(dqs_p)", "v(vdd)"
PAD_EDGES = 10          # 5 rising and 5 falling in benches/rx_pair.sp
MAX_DELAY = 1e-9        # four receiver delays at tt, two UI


class PairError(ValueError):
    pass


def read(path):
    """Time, pad, vref, both receiver outputs and vdd from the deck's wrdata table."""
    path = Path(path)
    if not path.is_file():
        raise PairError(f"{path} is missing")
    try:
        columns = spicedata.read(path, (PAD, VREF, DQ, DQS, VDD))
    except ValueError as error:
        raise PairError(str(error)) from None
    time = columns["scale"]
    if len(time) < 16:
        raise PairError(f"{path}: only {len(time)} rows")
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise PairError(f"{path}: values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise PairError(f"{path}: time does not rise")
    return columns


def edges(time, volts, threshold):
    """Crossing times and directions (+1 rising, -1 falling) of volts through a threshold wave."""
    return eye.edges(time, np.asarray(volts) - np.asarray(threshold), 0.0)


def delays(pad_times, pad_directions, out_times, out_directions, name):
    """Delay of output edge k from pad edge k; fails on a missing, extra or unpaired edge."""
    if len(out_times) != len(pad_times):
        raise PairError(f"{name}: {len(out_times)} output edges against {len(pad_times)} pad edges")
    turned = np.nonzero(out_directions != pad_directions)[0]
    if len(turned):
        raise PairError(f"{name}: output edge {turned[0] + 1} runs against its pad edge")
    delay = out_times - pad_times
    unpaired = np.nonzero((delay <= 0) | (delay > MAX_DELAY))[0]
    if len(unpaired):
        index = unpaired[0]
        raise PairError(f"{name}: output edge {index + 1} comes {delay[index] * 1e12:.1f} ps "
                        "after its pad edge")
    return delay


def mismatch(columns, pad_edges=PAD_EDGES):
    """Rise, fall and worst DQS-minus-DQ delay in ps."""
    time = columns["scale"]
    pad_times, pad_directions = edges(time, columns[PAD], columns[VREF])
    if len(pad_times) != pad_edges:
        raise PairError(f"pad: {len(pad_times)} edges, the deck sends {pad_edges}")
    if np.any(pad_directions[1:] == pad_directions[:-1]):
        raise PairError("pad: two edges in a row run the same way")
    half = columns[VDD] / 2
    dq = delays(pad_times, pad_directions, *edges(time, columns[DQ], half), "dq")
    dqs = delays(pad_times, pad_directions, *edges(time, columns[DQS], half), "dqs")
    difference = (dqs - dq) * 1e12
    rising = pad_directions > 0
    if not rising.any() or rising.all():
        raise PairError("pad: edges of one direction only")
    rise = float(np.mean(difference[rising]))
    fall = float(np.mean(difference[~rising]))
    return {"mismatch_rise_ps": rise, "mismatch_fall_ps": fall,
            "mismatch_ps": max(abs(rise), abs(fall))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the rx_pair deck (default $SIGNOFF_DIR)")
    parser.add_argument("--edges", type=int, default=PAD_EDGES,
                        help=f"pad edges that the deck sends (default {PAD_EDGES})")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    try:
        figures = mismatch(read(Path(args.folder) / TABLE), args.edges)
        figures.update(run_log_figures(args.folder))
    except (PairError, SimulationError) as failure:
        print(f"rxpair: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
