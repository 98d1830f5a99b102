"""Command bench `model`: block figures at the corner, training through the logic, the cases.

The margin to 1e-12 (margin_1e12_ui) is a model estimate. The model's PRBS7 burst gives every
crossing at the samplers without random jitter, and each sampling moment gets a Gaussian spread
of sigma (ber_sigma_ps): the clock's random jitter (ber_rj_ps), the pad noise (ber_noise_mv)
over the slower pad slope (ber_noise_ps) and the samplers' aperture (ber_aperture_ps), in root
sum of squares. A bit is wrong when either crossing beside it reaches its moment, Q(gap / sigma)
each, and the rate is the mean over the bits. The margin is the distance from the trained point
to the nearer offset where that rate passes 1e-12, which for one lone edge is its distance less
7.03 sigma.
"""

import argparse
import json
import resource
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from model import cases, figures as block_figures, loop
from model.link import CLOCK_JITTER, PAD_NOISE, Link
from outdrift import drawn, prbs, spice
from outdrift.lanedeck import UI, Codes, Setting

JOBS = 4
SEED = 1
BATHTUB = "bathtub.json"    # written into the run folder
DRIFT_CASES = ("ramp_up", "ramp_down", "step_up", "step_down")
REPORTED_CASES = ("instant_up", "instant_down")
# what a bench that measures the figures and trains on them stops on, with its message
FAILURES = (spice.SimulationError, block_figures.FigureError, loop.ParamError, ValueError,
            RuntimeError, OSError)


def case(job):
    """One case in its own process; returns its printed figures."""
    name, table, codes, per_ui, seed = job
    figures = block_figures.Figures(**table)
    figures.drift = [block_figures.DriftPoint(**point) for point in table["drift"]]
    params = loop.read_params()
    if name == "idle":
        errors, slice_ = cases.idle_case(figures, codes, per_ui, seed, params)
        return {"idle_burst_errors": errors}
    if name == "steady":
        slice_ = cases.steady_case(figures, codes, per_ui, seed, params)
        data, master, point = cases.dither(slice_)
        step = slice_.link.step()
        return {"steady_words": slice_.words, "steady_errors": slice_.errors,
                "steady_code_spread": data, "steady_dither_ps": data * step * 1e12,
                "steady_point_spread_ps": point * 1e12, "steady_master_spread": master,
                "steady_master_dither_ps": master * step * 1e12}
    extra = {}
    if name.startswith("ramp"):
        slice_ = cases.ramp_case(figures, codes, per_ui, seed, params, name == "ramp_up")
    else:
        edge = 0.0 if name.startswith("instant") else cases.STEP_EDGE
        slice_ = cases.step_case(figures, codes, per_ui, seed, params, name.endswith("up"),
                                 edge)
        lag, master_lag = cases.step_lag(slice_, cases.SETTLE_WORDS)
        spread, _, _ = cases.dither(slice_, cases.SETTLE_WORDS + cases.AFTER_STEP_WORDS
                                    - cases.END_WORDS)
        extra = {f"{name}_lag_ps": lag * 1e12, f"{name}_master_lag_ps": master_lag * 1e12,
                 # the loop at the step's last supply, its last END_WORDS words
                 f"{name}_end_code_spread": spread,
                 f"{name}_end_dither_ps": spread * slice_.link.step() * 1e12,
                 f"{name}_lag_smoothed_ps":
                 cases.smoothed_lag(slice_, cases.SETTLE_WORDS) * 1e12,
                 # the link's shift at the step's last supply, which the case applies
                 f"{name}_pad_shift_ps": slice_.link.pad_shift * 1e12,
                 f"{name}_dqs_pad_shift_ps": slice_.link.dqs_pad_shift * 1e12,
                 f"{name}_rx_shift_ps": slice_.link.rx_shift * 1e12,
                 f"{name}_pad_high_shift_mv": slice_.link.pad_high_shift * 1e3}
    return {f"{name}_margin_ui": slice_.margin / UI, f"{name}_errors": slice_.errors,
            f"{name}_words": slice_.words, f"{name}_edge_offset_error_ps":
            slice_.edge_error * 1e12, f"{name}_fine_d_end": slice_.codes.fine_d,
            f"{name}_fine_m_end": slice_.codes.fine_m, **extra}


class CalibrationFailed(RuntimeError):
    """The logic ended its training in cal_fail or untrained: no eye was found on the model."""


def trained_codes(figures, setting):
    """Codes from the logic's own sweep and master lock on the model."""
    try:
        from outdrift import train
    except ImportError as error:
        raise spice.SimulationError(f"training through the logic is not there: {error}") from None
    try:
        result = train.train(figures, setting.folder.resolve() / "train", seed=SEED)
    except train.CalibrationFailure as error:
        # the logic's own verdict; a broken run stays an error
        raise CalibrationFailed(str(error)) from None
    codes = Codes(result["sel_d"], result["fine_d"], result["sel_e"], result["fine_e"],
                  result["fine_m"])
    codes.check()
    return codes, result


def prepare(setting):
    """Block figures at a corner, the codes the logic trains to on the model, and the model's
    eye widths at the receiver output and at the samplers, without printing; what the lane
    bench needs from the model."""
    figures = block_figures.measure(setting)
    codes, training = trained_codes(figures, setting)
    rx_eye, sampler_eye = Link(figures, SEED).eyes(prbs.prbs7(127 * 4))
    return {"figures": figures, "codes": codes, "training": training,
            "model_eye_rx_ui": rx_eye, "model_eye_sampler_ui": sampler_eye}


def run(setting):
    """Block figures, training through the logic, the bathtub and every case's figures at a
    corner, without printing; a training that ends in cal_fail gives the figures of a shut eye."""
    started = clock.process_time()
    figures = block_figures.measure(setting)
    try:
        codes, training = trained_codes(figures, setting)
    except CalibrationFailed as error:
        return closed_eye(figures, str(error), started)
    rx_eye, sampler_eye = Link(figures, SEED).eyes(prbs.prbs7(127 * 4))
    result = {"figures": figures, "codes": codes, "training": training, "training_failed": 0,
              "model_eye_rx_ui": rx_eye, "model_eye_sampler_ui": sampler_eye}
    per_ui = codes.fine_m - codes.fine_d
    offsets, rate, sigma = cases.bathtub(figures, codes, SEED)
    result["margin_1e12_ui"] = cases.margin_at(offsets, rate) / UI
    result["bathtub"] = (offsets, rate, sigma)
    save_bathtub(setting.folder / BATHTUB, figures, codes, result)
    table = block_figures.dataclasses.asdict(figures)
    names = DRIFT_CASES + REPORTED_CASES + ("idle", "steady")
    jobs = [(name, table, codes, per_ui, SEED + index) for index, name in enumerate(names)]
    printed = {}
    with ProcessPoolExecutor(JOBS) as pool:
        for found in pool.map(case, jobs):
            printed.update(found)
    result["cases"] = printed
    result["drift_margin_ui"] = min(printed[f"{name}_margin_ui"] for name in DRIFT_CASES)
    result["idle_burst_errors"] = printed["idle_burst_errors"]
    # the whole bench: this process, the case workers, Icarus and every ngspice run it waited for
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["total_cpu_s"] = (clock.process_time() - started + children.ru_utime
                             + children.ru_stime)
    return result


def save_bathtub(path, figures, codes, result):
    """The bathtub at the trained codes, for doc/plots/plot_bathtub.py."""
    offsets, rate, sigma = result["bathtub"]
    path.write_text(json.dumps({
        "corner": figures.corner, "generated_by": "python3 -m model.bench",
        "codes": dict(vars(codes)),
        "margin_1e12_ui": result["margin_1e12_ui"], "sigma_s": sigma,
        "offsets_s": [float(value) for value in offsets],
        "rate": [float(value) for value in rate]}, indent=1) + "\n")


def closed_eye(figures, reason, started):
    """Figures of a slice whose logic found no eye to train on: no margin anywhere, and every
    bit of the burst after idle counted as an error."""
    print(f"model bench: training found no eye: {reason}", file=sys.stderr)
    rx_eye, sampler_eye = Link(figures, SEED).eyes(prbs.prbs7(127 * 4))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"figures": figures, "codes": None, "training": {"words": 0}, "training_failed": 1,
            "model_eye_rx_ui": rx_eye, "model_eye_sampler_ui": sampler_eye,
            "margin_1e12_ui": 0.0, "bathtub": (None, None, float("nan")), "cases": {},
            "drift_margin_ui": 0.0, "idle_burst_errors": cases.BURST_WORDS * cases.WORD_BITS,
            "total_cpu_s": (clock.process_time() - started + children.ru_utime
                            + children.ru_stime)}


def ber_lines(figures):
    """What the margin to 1e-12 assumes, printed beside it: the clock's random jitter and the pad
    noise, the pad noise as time through the slower pad slope, the samplers' aperture, and the
    Gaussian sigma of all three that the bathtub puts on every sampling moment."""
    parts = cases.ber_jitter(figures)
    return {"ber_rj_ps": parts["rj"] * 1e12, "ber_noise_mv": PAD_NOISE * 1e3,
            "ber_noise_ps": parts["noise"] * 1e12, "ber_aperture_ps": parts["aperture"] * 1e12,
            "ber_sigma_ps": parts["sigma"] * 1e12, "ber_target": cases.TARGET_BER}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name, when run outside signoff")
    parser.add_argument("--config", default=drawn.CONFIGURATION,
                        help="models configuration whose [[cell]] keys say which cells are drawn")
    args = parser.parse_args()
    started = clock.time()
    try:
        setting = Setting(args.corner, args.config)
        result = run(setting)
    except FAILURES as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    figures, codes = result["figures"], result["codes"]
    lines = {
        "drift_margin_ui": result["drift_margin_ui"],
        "idle_burst_errors": result["idle_burst_errors"],
        "margin_1e12_ui": result["margin_1e12_ui"],
        **ber_lines(figures),
        "model_eye_rx_ui": result["model_eye_rx_ui"],
        "model_eye_sampler_ui": result["model_eye_sampler_ui"],
        "training_failed": result["training_failed"],
        "path_lost_classes": sum(share > 0 for share in figures.path_lost_rise
                                 + figures.path_lost_fall),
        "clock_jitter_ps": CLOCK_JITTER * 1e12, "pad_noise_mv": PAD_NOISE * 1e3,
        "codes_per_ui": figures.per_ui(),
        "sdl_step_ps": UI / figures.per_ui() * 1e12,
        "mpd_r_flip_ps": figures.mpd_r_flip * 1e12, "mpd_f_flip_ps": figures.mpd_f_flip * 1e12,
        **result["cases"],
    }
    if codes is not None:
        lines.update({"code_sel_d": codes.sel_d, "code_fine_d": codes.fine_d,
                      "code_sel_e": codes.sel_e, "code_fine_e": codes.fine_e,
                      "code_fine_m": codes.fine_m, "training_words": result["training"]["words"],
                      "jitter_sigma_ps": result["bathtub"][2] * 1e12})
    for name, value in figures.cpu_s.items():
        lines[f"cpu_{name}_s"] = value
    lines["cpu_s"] = sum(figures.cpu_s.values())
    lines["total_cpu_s"] = result["total_cpu_s"]
    # largest ngspice program size of its runs, peak resident size of a child and of this process
    lines["peak_mb"] = spice.largest_mb()
    lines["children_maxrss_mb"], lines["maxrss_mb"] = spice.children_maxrss_mb()
    for name, value in lines.items():
        if isinstance(value, float) and not np.isfinite(value):
            print(f"model bench failed: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"wall_s = {clock.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
