"""Figures of the sdl code sweep (benches/sdl_sweep.sp) from the waveforms that the deck writes.

The deck steps every fine code of the data and edge sections at tap 0, one code a strobe period,
then runs 16 tap segments in idle gaps: taps 0 to 7 with both sections at code 255, then taps 7 to
0 at code 0. Each output edge is paired with the input edge of the same count and sense, and every
figure is formed from those delays. The pilot runs give each section's line schedule.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from outdrift import spicedata
from outdrift.spice import SimulationError, run_log_figures

WAVES_FILE = "sdl_sweep_waves.txt"
PILOT_FILES = ("sdl_sweep_pilot0.txt", "sdl_sweep_pilot1.txt")

PERIOD = 1e-9
UI = 500e-12
CODES = 256
TAPS = 8
STAGES = 64
DRIFT_ROOM = 14  # codes kept free for drift at each end of the data code's window
GUARD = 100e-12  # a line switches at least this far from its node's crossings
SECTIONS = {"data": "v(outd)", "edge": "v(oute)"}
# tap segments in the order the deck runs them, as (tap, code)
SEGMENTS = [(tap, CODES - 1) for tap in range(TAPS)] + [(tap, 0) for tap in reversed(range(TAPS))]
class SweepDataError(ValueError):
    pass


# READING

def read_table(path, names):
    """Columns of an ngspice wrdata table (one time column, vector names on the first line)."""
    path = Path(path)
    if not path.is_file():
        raise SweepDataError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
    if not header or header[0].lower() != "time":
        raise SweepDataError(f"{path}: the first line must name the vectors, time first")
    try:
        columns = spicedata.read(path, names)
    except ValueError as error:
        raise SweepDataError(str(error)) from None
    columns["time"] = columns.pop("scale")
    if len(columns["time"]) < 16:
        raise SweepDataError(f"{path}: fewer than 16 rows")
    if not all(np.all(np.isfinite(column)) for column in columns.values()):
        raise SweepDataError(f"{path}: values that are not finite")
    if np.any(np.diff(columns["time"]) < 0):
        raise SweepDataError(f"{path}: time must not fall")
    return columns


# EDGES

def crossings(time, wave, level):
    """Times where wave crosses level, by linear interpolation, as (rising, falling)."""
    above = wave >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def pulses(time, wave, level, name):
    """(rise, fall) of each pulse of a wave that starts and ends low; every edge must pair."""
    rises, falls = crossings(time, wave, level)
    if len(rises) == 0:
        raise SweepDataError(f"{name} has no edge")
    if len(rises) != len(falls):
        raise SweepDataError(f"{name}: {len(rises)} rising and {len(falls)} falling edges")
    if np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise SweepDataError(f"{name}: rising and falling edges do not alternate")
    return rises, falls


def groups(rises):
    """Start index of each run of pulses one period apart; a longer gap starts a new run."""
    starts = [0] + list(np.nonzero(np.diff(rises) > 1.5 * PERIOD)[0] + 1)
    return starts + [len(rises)]


def delays(folder):
    """Rise and fall delays of each section, as arrays over the sweep's codes and over segments."""
    names = ["v(vdd)", "v(in)"] + list(SECTIONS.values())
    table = read_table(Path(folder) / WAVES_FILE, names)
    time = table["time"]
    level = table["v(vdd)"][0] / 2
    if level <= 0:
        raise SweepDataError("the supply column is not positive")
    in_r, in_f = pulses(time, table["v(in)"], level, "v(in)")
    bounds = groups(in_r)
    runs = len(bounds) - 1
    if runs != 1 + len(SEGMENTS):
        raise SweepDataError(f"v(in) has {runs} runs of pulses, expected 1 sweep and "
                             f"{len(SEGMENTS)} tap segments")
    warm = bounds[1] - CODES
    if warm < 1:
        raise SweepDataError(f"the sweep has {bounds[1]} pulses, fewer than {CODES + 1}")
    lengths = {bounds[k + 1] - bounds[k] for k in range(1, runs)}
    if len(lengths) != 1:
        raise SweepDataError("the tap segments have unequal pulse counts")
    # the last pulse of each segment is the settled one
    measured = [bounds[k + 1] - 1 for k in range(1, runs)]
    codes = np.arange(warm, warm + CODES)
    result = {}
    for section, column in SECTIONS.items():
        out_r, out_f = pulses(time, table[column], level, column)
        if len(out_r) != len(in_r):
            raise SweepDataError(f"{column} has {len(out_r)} pulses against {len(in_r)} at the input:"
                                 " an edge is missing or extra")
        rise, fall = out_r - in_r, out_f - in_f
        if np.any(rise <= 0) or np.any(fall <= 0):
            raise SweepDataError(f"{column}: an output edge before its input edge")
        taps = {}
        for (tap, code), index in zip(SEGMENTS, measured):
            taps[tap, code] = (rise[index], fall[index])
        result[section] = {"rise": rise[codes], "fall": fall[codes], "taps": taps}
    return result


# FIGURES

def figures(result):
    """Every printed figure, in ps unless named otherwise, from delays()."""
    out = {}
    fine_max, fine_min = [], []
    gap_max, coarse_max = {}, []
    means, skews = [], []
    for section, data in result.items():
        rise, fall, taps = data["rise"], data["fall"], data["taps"]
        steps_r, steps_f = np.diff(rise), np.diff(fall)
        span = (rise[-1] + fall[-1] - rise[0] - fall[0]) / 2
        out[f"span_{section}_ps"] = span * 1e12
        out[f"step_mean_{section}_ps"] = span / (CODES - 1) * 1e12
        out[f"step_max_{section}_ps"] = max(steps_r.max(), steps_f.max()) * 1e12
        out[f"step_min_{section}_ps"] = min(steps_r.min(), steps_f.min()) * 1e12
        out[f"first_step_rise_{section}_ps"] = steps_r[0] * 1e12
        out[f"first_step_fall_{section}_ps"] = steps_f[0] * 1e12
        fine_max.append(out[f"step_max_{section}_ps"])
        fine_min.append(out[f"step_min_{section}_ps"])
        for edge, position in (("rise", 0), ("fall", 1)):
            # tap k+1 at code 0 against tap k at code 255: positive is a delay no code reaches
            gaps = [taps[tap + 1, 0][position] - taps[tap, CODES - 1][position] for tap in range(TAPS - 1)]
            gap_max[section, edge] = max(gaps) * 1e12
            out[f"coarse_gap_max_{section}_{edge}_ps"] = gap_max[section, edge]
            coarse_max += [taps[tap + 1, 0][position] - taps[tap, 0][position] for tap in range(TAPS - 1)]
        means += list((rise + fall) / 2) + [sum(value) / 2 for value in taps.values()]
        skews += list(rise - fall) + [value[0] - value[1] for value in taps.values()]
    out["fine_step_max_ps"] = max(fine_max)
    out["fine_step_min_ps"] = min(fine_min)
    out["coarse_gap_max_ps"] = max(gap_max.values())
    out["step_max_ps"] = max(out["fine_step_max_ps"], out["coarse_gap_max_ps"])
    out["range_ps"] = (max(means) - min(means)) * 1e12
    worst = max(skews, key=abs)
    out["rise_fall_max_ps"] = abs(worst) * 1e12
    data = result["data"]
    for tap in range(TAPS):
        out[f"tap{tap}_ps"] = sum(data["taps"][tap, 0]) / 2 * 1e12
    edge_taps = result["edge"]["taps"]
    out["tap_edge_data_mismatch_ps"] = max(abs(edge_taps[tap, 0][position] - data["taps"][tap, 0][position])
                                           for tap in range(TAPS) for position in (0, 1)) * 1e12
    # REACH
    # N codes per UI from the data section's mean step; 14 codes of drift room at each end, and
    # the coarse step is the largest difference of neighbouring taps at code 0.
    mean = out["step_mean_data_ps"]
    if mean <= 0:
        raise SweepDataError("the data section's mean step is not positive")
    out["codes_per_ui"] = UI * 1e12 / mean
    out["reach_window_codes"] = (CODES - 1) - out["codes_per_ui"] - 2 * DRIFT_ROOM
    out["coarse_step_max_ps"] = max(coarse_max) * 1e12
    out["coarse_step_codes"] = out["coarse_step_max_ps"] / mean
    out["reach_ratio"] = out["reach_window_codes"] / out["coarse_step_codes"]
    for section in result:
        if out[f"first_step_rise_{section}_ps"] <= 0:
            raise SweepDataError(f"the {section} section's first rising step is "
                                 f"{out[f'first_step_rise_{section}_ps']:.3f} ps: the line schedule "
                                 "misreads the code")
    return out


# PILOTS

def pilot_joiner(path):
    """How the pilot table names a section's nodes: xsdl.xfine_data.n5 on the schematic, and
    xsdl.xfine_data_n5 on the drawn cell's flat extraction, where signoff renames the deck's
    probes. A table with neither, or with both, fails."""
    if not Path(path).is_file():
        raise SweepDataError(f"{path} is missing")
    with open(path) as handle:
        header = {word.lower() for word in handle.readline().split()}
    found = [joiner for joiner in (".", "_") if f"v(xsdl.xfine_data{joiner}n0)" in header]
    if len(found) != 1:
        raise SweepDataError(f"{path}: the first line names the data section's n0 "
                             f"{'in both forms' if found else 'in neither form'}")
    return found[0]


def pilot(folder, level):
    """Lead, stage delay and fit margin of each section from pilot run `level` (0: code 0, 1: all on)."""
    path = Path(folder) / PILOT_FILES[level]
    joiner = pilot_joiner(path)
    nodes = {section: [f"v(xsdl.xfine_{section}{joiner}n{j})" for j in range(STAGES + 1)]
             for section in SECTIONS}
    table = read_table(path, ["v(vdd)", "v(in)"] + [name for names in nodes.values() for name in names])
    time = table["time"]
    half = table["v(vdd)"][0] / 2
    in_r, in_f = crossings(time, table["v(in)"], half)
    if len(in_r) < 3 or len(in_f) < 2:
        raise SweepDataError(f"pilot {level}: fewer than three input pulses")
    start, before = in_r[2], in_f[1]
    out = {}
    for section, names in nodes.items():
        # n0 falls on a rising input edge and rises on a falling one
        rises, falls = crossings(time, table[names[0]], half)
        later = falls[falls > start]
        earlier = rises[rises > before]
        if len(later) == 0 or len(earlier) == 0:
            raise SweepDataError(f"pilot {level}: {section} n0 has no edge after the input's")
        edge_r, edge_f = [later[0]], [earlier[0]]
        for name in names[1:]:
            every = np.sort(np.concatenate(crossings(time, table[name], half)))
            for chain in (edge_r, edge_f):
                after = every[every > chain[-1]]
                if len(after) == 0:
                    raise SweepDataError(f"pilot {level}: {name} has no edge after the node before")
                chain.append(after[0])
        edge_r, edge_f = np.array(edge_r), np.array(edge_f)
        stage = (edge_r[-1] - edge_r[0]) / STAGES
        line = edge_r[0] + np.arange(STAGES + 1) * stage - PERIOD / 3
        out[section] = {"lead": edge_r[0] - start, "stage": stage,
                        "margin": min(np.min(line - edge_f), np.min(edge_r - line))}
    return out


def schedule(folder):
    """The pilots' schedule figures; the lines must fit their nodes' rest (see the deck)."""
    out, margin = {}, []
    for level in (0, 1):
        for section, values in pilot(folder, level).items():
            if level == 0:
                out[f"schedule_lead_{section}_ps"] = values["lead"] * 1e12
            out[f"schedule_stage_{section}_code{255 * level}_ps"] = values["stage"] * 1e12
            margin.append(values["margin"])
    out["schedule_margin_ps"] = min(margin) * 1e12
    if min(margin) < GUARD:
        raise SweepDataError(f"the line schedule does not fit: a line switches "
                             f"{min(margin) * 1e12:.1f} ps from its node's edge")
    return out


def report(folder):
    values = schedule(folder)
    values.update(figures(delays(folder)))
    # ngspice's program size at the sweep's `rusage all`, with every vector it kept
    values.update(run_log_figures(folder))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the sweep deck (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    try:
        values = report(args.folder)
    except (SweepDataError, SimulationError) as failure:
        print(f"sdl_sweep: {failure}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
