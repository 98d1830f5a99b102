"""Lane bench: PRBS7 through the whole DQ and DQS link on transistors at one corner."""

import argparse
import resource
import sys
import time as clock

import numpy as np

from model import bench as model_bench, figures as block_figures
from model.link import Link
from outdrift import drawn, energy, eye, prbs, spice, spicedata
from outdrift.lanedeck import (BYTE, DATA_BYTES, DQ_FINE, PARTS, POSTAMBLE_EDGES,
                               PREAMBLE_EDGES, SAMPLER_PHASES, UI, Codes, Setting, part_source,
                               lane_deck, preamble_at_pad, reset_release)

RCLK_BITS = 8               # deser delivers eight bits on each rclk falling edge
RCLK_PERIOD = RCLK_BITS * UI
MASTER = "xsdl_dqs.outm"    # the strobe line's master output, inside the cell


def received_bits(time, rclk, words, half):
    """Bits read from deser at each rclk falling edge, the middle of its output word, in order."""
    reads = eye.crossings(time, rclk, half, rising=False)
    if not len(reads):
        raise ValueError("rclk never falls")
    return [int(np.interp(moment, time, word) > half) for moment in reads for word in words], reads


def sampler_figures(time, dq, dqb, data_clocks, bits, after, decision):
    """Eye of dq - dqb at the samplers against the bits sent (threshold 0), the spread of its
    crossings modulo one UI, and how late the data samplers decide after the eye's centre: their
    clock edges plus the decision point of the sampler block measurement."""
    difference = np.asarray(dq) - np.asarray(dqb)
    _, width = eye.measure(time, difference, bits, UI, after, 0.0)
    crossing = np.concatenate([eye.crossings(time, difference, 0.0, rising)
                               for rising in (True, False)])
    crossing = crossing[crossing > after]
    spread, centre = eye.crossing_spread(crossing, UI)
    clocks = np.asarray(data_clocks)
    clocks = clocks[clocks > crossing.min()]
    offset = eye.clock_offset(clocks + decision, centre, UI)
    return width, spread, offset


def master_minus_data(time, data, master, half, lead, after, edges):
    """Delay of the master output less that of the data output at equal codes, on rising and on
    falling edges.

    Each data output edge after `after` pairs with the master edge of the same direction nearest
    to it plus `lead`, the delay of the master's extra codes, (fine_m - fine_d) * step. The mean
    of (master crossing - data crossing) - lead is the master's own delay at equal codes. Exactly
    `edges` edges of each direction must come, and each must find its own master edge within a
    quarter UI, or an edge was lost or swapped."""
    time = np.asarray(time, dtype=float)
    figures = []
    for rising in (True, False):
        data_edges = eye.crossings(time, data, half, rising)
        data_edges = data_edges[data_edges > after]
        master_edges = eye.crossings(time, master, half, rising)
        sense = "rising" if rising else "falling"
        if len(data_edges) != edges:
            raise ValueError(f"the data output has {len(data_edges)} {sense} edges, not {edges}")
        if not len(master_edges):
            raise ValueError(f"the master output has no {sense} edge")
        expected = data_edges + lead
        nearest = np.abs(master_edges[None, :] - expected[:, None]).argmin(axis=1)
        residual = master_edges[nearest] - expected
        if np.any(np.abs(residual) > UI / 4) or len(set(nearest.tolist())) != len(nearest):
            raise ValueError(f"a {sense} data edge has no master edge of its own near its "
                             "place: a lost or swapped edge")
        figures.append(float(residual.mean()))
    return tuple(figures)


def agreement(model, transistors):
    """How far the model's eye width lies from the transistors', in percent of the latter."""
    if not transistors > 0:
        raise ValueError(f"the lane's eye width {transistors} leaves nothing to compare with")
    return abs(model - transistors) / transistors * 100


def check_reads(reads, strobe_edges, stop):
    """A run that stops while rclk may still fall has not let deser deliver every bit."""
    expected = strobe_edges // RCLK_BITS
    if len(reads) < expected and reads[-1] > stop - 1.5 * RCLK_PERIOD:
        raise spice.SimulationError(f"rclk fell {len(reads)} times of {expected} and still runs "
                                    "at the end: the lane run stops too soon")


def run_lane(setting, codes, vref_ratio, decision, strobe_delay, dq_delay, step):
    data = prbs.prbs7(DATA_BYTES * 8)
    saves = (["v(dq_pad_tx)", "v(dq_pad_rx)", "v(dq_rxp)", "v(dq)", "v(dqb)", "v(rclk)",
              "v(ckd)", f"v({MASTER})"]
             + [f"v({name})" for name in SAMPLER_PHASES[:4]]
             + [f"v(rd{index})" for index in range(8)] + ["vip#branch", "viq#branch"]
             + [f"{part_source(part, rail)}#branch"
                for part, rails in PARTS.items() for rail in rails])
    deck, stop = lane_deck(setting, codes, data, vref_ratio, saves, strobe_delay, "lane")
    cpu, log = spice.run(deck, setting.folder, "lane")
    usage = spice.rusage(log)
    names = [name[2:-1] if name.startswith("v(") else name for name in saves]
    waves = spicedata.read(setting.folder / "lane.txt", names)
    time = waves["scale"]
    if time[-1] < 0.99 * stop:
        raise spice.SimulationError(f"the lane run stopped at {time[-1]:.3e} s")
    half = setting.vdd / 2
    # windows open a nanosecond before the preamble, after the transmitter's power-up pulse
    quiet = preamble_at_pad() - 1e-9

    words = [waves[f"rd{index}"] for index in range(8)]
    received, reads = received_bits(time, waves["rclk"], words, half)
    check_reads(reads, PREAMBLE_EDGES + len(data) + POSTAMBLE_EDGES, stop)
    errors, delivered, _ = prbs.compare(received, data)

    vref = vref_ratio * setting.vddq
    height, _ = eye.measure(time, waves["dq_pad_rx"], data, UI, quiet, vref)
    _, width = eye.measure(time, waves["dq_rxp"], data, UI, quiet, half)
    clocks = np.concatenate([eye.crossings(time, waves[name], half, True)
                             for name in SAMPLER_PHASES[:4]])
    sampler_width, spread, offset = sampler_figures(time, waves["dq"], waves["dqb"], clocks, data,
                                                    quiet + dq_delay, decision)

    strobe_edges = PREAMBLE_EDGES + len(data) + POSTAMBLE_EDGES
    master_rise, master_fall = master_minus_data(
        time, waves["ckd"], waves[MASTER], half, (codes.fine_m - codes.fine_d) * step,
        reset_release(strobe_delay), strobe_edges // 2)

    ones = np.nonzero(data == 1)[0]
    start = eye.first_rise(time, waves["dq_pad_tx"], vref, quiet) - ones[0] * UI
    power = energy.supply_power([setting.vdd, setting.vddq],
                                [waves["vip#branch"], waves["viq#branch"]])
    outside = energy.integrate(time, power, start, start + len(data) * UI)
    volts = {"vdd": setting.vdd, "vddq": setting.vddq}
    parts = energy.part_energies(
        time, {part: {rail: volts[rail] for rail in rails} for part, rails in PARTS.items()},
        {(part, rail): waves[f"{part_source(part, rail)}#branch"]
         for part, rails in PARTS.items() for rail in rails},
        start, start + len(data) * UI)
    per_bit = {f"energy_{part}_pj_per_bit": value / len(data) * 1e12
               for part, value in parts.items()}
    # vip and viq feed the bench loads outside every part: the receivers' spare output loads
    joules = outside + sum(parts.values())
    per_bit["energy_outside_parts_pj_per_bit"] = outside / len(data) * 1e12
    uis = stop / UI
    return {
        "bits_sent": len(data),
        "bits_delivered": delivered,
        "bits_compared": len(data),
        "bit_errors": errors,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width / UI,
        "sampler_eye_width_ui": sampler_width / UI,
        "sampler_crossing_spread_ps": spread * 1e12,
        "data_clock_offset_ps": offset * 1e12,
        "energy_pj_per_bit": joules / len(data) * 1e12,
        **per_bit,
        "master_minus_data_rise_ps": master_rise * 1e12,
        "master_minus_data_fall_ps": master_fall * 1e12,
        "bits_simulated": round(uis),
        "lane_cpu_s": cpu,
        "lane_cpu_s_per_ui": cpu / uis,
        "lane_timepoints": round(usage["timepoints"]),
        "lane_rejected": round(usage["rejected"]),
        "lane_iterations": round(usage["iterations"]),
        "lane_tran_s": usage["tran_s"],
        "lane_load_s": usage["load_s"],
        "lane_matrix_s": usage["factor_s"] + usage["solve_s"],
        "lane_setup_s": usage["expand_s"] + usage["parse_s"],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name, when run outside signoff")
    parser.add_argument("--config", default=drawn.CONFIGURATION,
                        help="models configuration whose [[cell]] keys say which cells are drawn")
    args = parser.parse_args()
    started = clock.time()
    try:
        setting = Setting(args.corner, args.config)
        # the lane stays at its corner, so the model's drift points are not measured
        measured = block_figures.measure(setting, drift=False)
        codes, training = model_bench.trained_codes(measured, setting)
        link = Link(measured, model_bench.SEED)
        model_rx, model_sampler = link.eyes(prbs.prbs7(127 * 4))
        strobe_delay = (link.line(codes.sel_d, codes.fine_d, 1)
                        + link.line(codes.sel_d, codes.fine_d, 0)) / 2
        dq_delay = ((link.line(0, DQ_FINE, 1) + link.line(0, DQ_FINE, 0)) / 2
                    + measured.phgen_data)
        figures = run_lane(setting, codes, measured.vref_ratio, measured.decision_d,
                           strobe_delay, dq_delay, link.step())
        figures["model_eye_rx_ui"] = model_rx
        figures["model_eye_sampler_ui"] = model_sampler
        figures["model_eye_width_error_pct"] = agreement(model_rx, figures["eye_width_ui"])
        figures["model_sampler_eye_error_ui"] = model_sampler - figures["sampler_eye_width_ui"]
    except model_bench.FAILURES as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1
    blocks = {
        "vref_mv": measured.vref_ratio * setting.vddq * 1e3,
        "pad_high_mv": measured.pad_high * 1e3,
        "sdl_step_ps": link.step() * 1e12,
        "sdl_codes_per_ui": link.per_ui(),
        "line_skew_ps": setting.line_skew * 1e12,
        "code_sel_d": codes.sel_d,
        "code_fine_d": codes.fine_d,
        "code_sel_e": codes.sel_e,
        "code_fine_e": codes.fine_e,
        "code_fine_m": codes.fine_m,
        "code_dq_fine": DQ_FINE,
        "training_words": training["words"],
        "block_cpu_s": sum(measured.cpu_s.values()),
    }
    # the whole bench: this process, Icarus and every ngspice run it waited for
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    blocks["total_cpu_s"] = clock.process_time() + children.ru_utime + children.ru_stime
    # largest ngspice program size of its runs, peak resident size of a child and of this process
    blocks["peak_mb"] = spice.largest_mb()
    blocks["children_maxrss_mb"], blocks["maxrss_mb"] = spice.children_maxrss_mb()
    for name, value in {**blocks, **figures}.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"wall_s = {clock.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
