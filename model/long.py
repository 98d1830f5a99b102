"""The model's drift cases beyond CI's, outside CI (make model-long).

CI runs the -40 to 105 C ramp over 1 ms and the 5% supply step with a 100 ns edge (model.bench).
Here the same slice, trained by the logic on block figures measured at the corner, runs
- the -40 to 105 C ramp over 100 us, ten times CI's rate, up and down (6250 words each);
- a 10% supply step with the same 100 ns edge, up and down between 1.71 and 1.89 V, the two ends
  of the specification's +-5% range, at every corner.
The block figures are measured with drift points at both ends of that range at the corner's
temperature (and the other end of the temperature range at its supply), so the step's figures
are interpolated between measured points, never extrapolated. The figure of each case is its
smallest distance of a data sampler's decision from the nearer crossing, as drift_margin's.

    python3 -m model.long --corner tt [--netlist FILE] [--jobs 1]

FILE holds Magic's extraction of both delay lines (signoff extract signoff/sdl.toml sdl sdl_dq,
the two files joined); without it the bench runs inside signoff's environment or stops, as the
model bench does.
"""

import argparse
import dataclasses
import math
import resource
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor

from model import bench, cases, figures as block_figures, loop
from outdrift import corners, drawn, run_block, spice
from outdrift.lanedeck import UI, Setting

RAMP_FAST = 1e-4                # -40 to 105 C over 100 us
STEP_ENDS = (1.71, 1.89)        # a 10% step of 1.80 V, the two ends of the +-5% range
CASES = ("ramp_up_fast", "ramp_down_fast", "step10_up", "step10_down")
SEED = bench.SEED


def step_supplies(corner_vdd):
    """Supply points at the corner's temperature for the 10% step: both ends of the range and
    1.80 V, less the corner's own supply."""
    points = [vdd for vdd in (STEP_ENDS[0], 1.80, STEP_ENDS[1]) if abs(vdd - corner_vdd) > 1e-3]
    if len(points) != 2:
        raise ValueError(f"the corner's supply {corner_vdd} V is none of 1.71, 1.80 and 1.89 V")
    return points


def case(job):
    """One case in its own process; returns its printed figures."""
    name, table, codes, per_ui, seed = job
    figures = block_figures.Figures(**table)
    figures.drift = [block_figures.DriftPoint(**point) for point in table["drift"]]
    params = loop.read_params()
    extra = {}
    if name.startswith("ramp"):
        slice_ = cases.ramp_case(figures, codes, per_ui, seed, params, name == "ramp_up_fast",
                                 ramp=RAMP_FAST)
    elif name.startswith("step10"):
        slice_ = cases.step_case(figures, codes, per_ui, seed, params, name.endswith("up"),
                                 cases.STEP_EDGE, ends=STEP_ENDS)
        lag, master_lag = cases.step_lag(slice_, cases.SETTLE_WORDS)
        extra = {f"{name}_lag_ps": lag * 1e12, f"{name}_master_lag_ps": master_lag * 1e12,
                 f"{name}_lag_smoothed_ps": cases.smoothed_lag(slice_, cases.SETTLE_WORDS) * 1e12}
    else:
        raise ValueError(f"no case {name}")
    return {f"{name}_margin_ui": slice_.margin / UI, f"{name}_errors": slice_.errors,
            f"{name}_words": slice_.words,
            f"{name}_edge_offset_error_ps": slice_.edge_error * 1e12,
            f"{name}_fine_d_end": slice_.codes.fine_d, f"{name}_fine_m_end": slice_.codes.fine_m,
            **extra}


def worst(printed):
    """The smallest margin over the four cases, the case it is in, and the errors of all four;
    every case's margin and error count must be there and finite."""
    margins = {}
    errors = 0
    for name in CASES:
        try:
            margin = float(printed[f"{name}_margin_ui"])
            count = int(printed[f"{name}_errors"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"case {name} printed no margin or error count") from None
        if not math.isfinite(margin):
            raise ValueError(f"case {name} has margin {margin}")
        margins[name] = margin
        errors += count
    name = min(margins, key=margins.get)
    return {"drift_margin_fast_ui": margins[name], "drift_margin_fast_case": name,
            "drift_errors_fast": errors}


def run(setting, jobs):
    started = clock.process_time()
    figures = block_figures.measure(setting, supplies=step_supplies(setting.vdd))
    codes, training = bench.trained_codes(figures, setting)
    per_ui = codes.fine_m - codes.fine_d
    table = dataclasses.asdict(figures)
    work = [(name, table, codes, per_ui, SEED + index) for index, name in enumerate(CASES)]
    printed = {}
    with ProcessPoolExecutor(jobs) as pool:
        for found in pool.map(case, work):
            printed.update(found)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = {**worst(printed), **printed,
             "code_sel_d": codes.sel_d, "code_fine_d": codes.fine_d, "code_fine_m": codes.fine_m,
             "training_words": training["words"],
             "drift_points": "; ".join(f"{point.temp_c:g} C {point.vdd:g} V"
                                       for point in figures.drift),
             "cpu_s": sum(figures.cpu_s.values()),
             "total_cpu_s": clock.process_time() - started + children.ru_utime + children.ru_stime,
             "peak_mb": spice.largest_mb()}
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", help="Magic's extraction of both delay lines in one file")
    parser.add_argument("--jobs", type=int, default=1, help="cases at once (default 1)")
    parser.add_argument("--config", default=drawn.CONFIGURATION)
    args = parser.parse_args(argv)
    started = clock.time()
    try:
        if args.corner not in corners.load():
            raise ValueError(f"no corner {args.corner}")
        if args.netlist:
            run_block.extracted_environment(args.corner, args.netlist,
                                            corners.ROOT / "build" / "long" / "model" / args.corner)
        setting = Setting(args.corner, args.config)
        lines = run(setting, args.jobs)
    except bench.FAILURES as error:
        print(f"model long cases failed: {error}", file=sys.stderr)
        return 1
    for name, value in lines.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"wall_s = {clock.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
