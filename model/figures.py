"""Block figures of the slice at one corner and its drift points, measured on the transistors."""

import argparse
import dataclasses
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from outdrift import corners, run_block, spice
from outdrift.lanedeck import FINE_UNITS, TAPS, UI, Setting

# FINE CODES OF THE SDL DECK
SDL_CODES = (0, 32, 64, 96, 128, 160, 192, 224, 255)
DRIFT_CODES = (0, 255)
RUN_LENGTHS = 4             # data-dependent delay kept for runs of 1, 2, 3 and 4 or more bits

# ranges a figure must lie in, in seconds unless named
LIMITS = {
    "delay": (0.0, 20e-9),
    "small": (-200e-12, 200e-12),
    "decision": (-UI / 2, UI / 2),
    "window": (-2 * UI, 3 * UI),
    "level": (-0.2, 0.2),
}


class FigureError(ValueError):
    pass


@dataclass
class DriftPoint:
    """The sdl and the unmatched parts at one temperature and supply beside the corner."""
    temp_c: float
    vdd: float
    sdl_rise: list                 # tap 0 at DRIFT_CODES, input to outd
    sdl_fall: list
    tap7_rise: float               # tap 7 at code 0, less tap 0 at code 0
    tap7_fall: float
    decision_d: float              # samplers' decision point after their clock edge
    decision_e: float
    phgen_clock: float             # ckd to the data clocks, mean of the four phases
    phgen_data: float              # dqin to dq - dqb
    # LINK, LESS THE CORNER'S, VDDQ STEPPING WITH VDD
    pad_shift_rise: float = 0.0    # DQ pad crossing of VREF after its bit
    pad_shift_fall: float = 0.0
    dqs_shift_rise: float = 0.0    # DQS pad crossing
    dqs_shift_fall: float = 0.0
    rx_shift_rise: float = 0.0     # pad crossing to the receiver output
    rx_shift_fall: float = 0.0
    pad_high_shift: float = 0.0    # pad level at the end of a long run (V)
    pad_low_shift: float = 0.0


POINT_LINK = ("pad_shift_rise", "pad_shift_fall", "dqs_shift_rise", "dqs_shift_fall",
              "rx_shift_rise", "rx_shift_fall", "pad_high_shift", "pad_low_shift")


@dataclass
class Figures:
    corner: str
    generated_by: str
    temp_c: float
    vdd: float
    vddq: float
    provisional: list              # names of figures that are estimates, not this corner's runs

    # LINK
    vref_ratio: float              # VREF as a share of VDDQ, middle of the pad levels
    pad_low: float                 # pad levels at DC (V)
    pad_high: float
    pulse_step: float              # sample spacing of the pulse responses
    pulse_dq: list                 # pad minus pad_low for one high bit at the driver input from 0
    pulse_dqs: list
    rx_rise: float                 # pad VREF crossing to the receiver output, rising
    rx_fall: float
    pad_slew_rise: float           # pad slope at VREF (V/s)
    pad_slew_fall: float

    # DQ PATH AFTER THE RECEIVER
    path_rise: list                # receiver output to dq - dqb, by run length before the edge
    path_fall: list

    # STROBE DELAY LINE
    sdl_rise: list                 # tap 0 at SDL_CODES, input to outd
    sdl_fall: list
    tap_rise: list                 # taps 0..7 at code 0, less tap 0
    tap_fall: list
    first_rise: float              # first edge after a quiet spell less a settled edge
    first_fall: float

    # PHASE GENERATOR AND SAMPLERS
    phgen_clock: float             # ckd to the data clocks, mean of the four phases
    phgen_clock_e: float           # cke to the edge clocks
    phgen_data: float              # dqin to dq - dqb
    phase_d: list                  # each data clock's departure from the UI grid
    phase_e: list
    divider_duty_d: float          # half of high minus low time at the divider inputs
    divider_duty_e: float
    decision_d: float              # where the samplers read dq - dqb after their clock edge
    decision_e: float
    aperture: float                # spread of that point, rms, bounded by the deck's resolution

    # MASTER DETECTORS AND DESER
    mpd_r_flip: float              # master fall less the outd rise that samples it, at the flip
    mpd_f_flip: float              # master rise less the outd fall that samples it, at the flip
    deser_low: float               # edge clocks after the data clocks, window ends
    deser_high: float
    deser_out_min: float           # rclk rise to deser's outputs
    deser_out_max: float

    drift: list = field(default_factory=list)
    cpu_s: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)    # self-checks of the decks, for the record
    # share of each path_rise and path_fall class whose edge never crossed at dq - dqb
    path_lost_rise: list = field(default_factory=lambda: [0.0] * RUN_LENGTHS)
    path_lost_fall: list = field(default_factory=lambda: [0.0] * RUN_LENGTHS)

    def sdl_delay(self, code, rising):
        """tap-0 delay at a fine code, linear between the measured codes"""
        return interpolate(SDL_CODES, self.sdl_rise if rising else self.sdl_fall, code)

    def per_ui(self):
        step = (self.sdl_delay(FINE_UNITS, True) + self.sdl_delay(FINE_UNITS, False)
                - self.sdl_delay(0, True) - self.sdl_delay(0, False)) / 2 / FINE_UNITS
        return UI / step


OPTIONAL = {"path_lost_rise", "path_lost_fall"}


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise FigureError(f"{x} lies outside {xs[0]}..{xs[-1]}")
    for index in range(1, len(xs)):
        if x <= xs[index]:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


# CHECKS

LISTS = {"pulse_dq": None, "pulse_dqs": None, "path_rise": RUN_LENGTHS,
         "path_fall": RUN_LENGTHS, "sdl_rise": len(SDL_CODES), "sdl_fall": len(SDL_CODES),
         "tap_rise": TAPS, "tap_fall": TAPS, "phase_d": 4, "phase_e": 4}
DELAYS = ("rx_rise", "rx_fall", "phgen_clock", "phgen_clock_e", "phgen_data", "deser_out_min",
          "deser_out_max")
SMALL = ("first_rise", "first_fall", "divider_duty_d", "divider_duty_e", "aperture",
         "mpd_r_flip", "mpd_f_flip")
# the samplers' decision point is searched over one UI about the clock edge
DECISIONS = ("decision_d", "decision_e")


def check(figures):
    """Every figure present, finite and in its range; raises FigureError."""
    for item in dataclasses.fields(Figures):
        value = getattr(figures, item.name, None)
        if value is None:
            raise FigureError(f"figure {item.name} is missing")
    for name, length in LISTS.items():
        values = getattr(figures, name)
        if not isinstance(values, list) or not values:
            raise FigureError(f"figure {name} is not a list of numbers")
        if length is not None and len(values) != length:
            raise FigureError(f"figure {name} has {len(values)} values, not {length}")
        for value in values:
            finite(name, value)
    for name in DELAYS:
        bounded(name, getattr(figures, name), "delay")
    for name in SMALL:
        bounded(name, getattr(figures, name), "small")
    for name in DECISIONS:
        bounded(name, getattr(figures, name), "decision")
    for name in ("deser_low", "deser_high"):
        bounded(name, getattr(figures, name), "window")
    for name in ("temp_c", "vdd", "vddq", "vref_ratio", "pad_low", "pad_high", "pulse_step",
                 "pad_slew_rise", "pad_slew_fall"):
        finite(name, getattr(figures, name))
    if not figures.pad_high > figures.pad_low + 0.05:
        raise FigureError("the pad levels are not a low and a high")
    if not 0.1 < figures.vref_ratio < 0.9:
        raise FigureError(f"vref_ratio {figures.vref_ratio} is no share of VDDQ")
    if not figures.pulse_step > 0 or figures.pad_slew_rise <= 0 or figures.pad_slew_fall >= 0:
        raise FigureError("the pulse step or a pad slope has the wrong sign")
    for rising in (True, False):
        delays = figures.sdl_rise if rising else figures.sdl_fall
        if any(b <= a for a, b in zip(delays, delays[1:])):
            raise FigureError("the sdl delay does not rise with the fine code")
        taps = figures.tap_rise if rising else figures.tap_fall
        if taps[0] != 0.0 or any(b <= a for a, b in zip(taps, taps[1:])):
            raise FigureError("the tap delays do not start at 0 and rise with the tap")
    for name in ("path_lost_rise", "path_lost_fall"):
        shares = getattr(figures, name)
        if not isinstance(shares, list) or len(shares) != RUN_LENGTHS:
            raise FigureError(f"figure {name} is not {RUN_LENGTHS} shares")
        for value in shares:
            finite(name, value)
            if not 0.0 <= value <= 1.0:
                raise FigureError(f"figure {name} holds {value}, no share")
    if not figures.deser_low < figures.deser_high:
        raise FigureError("deser's window is empty")
    for point in figures.drift:
        if not isinstance(point, DriftPoint):
            raise FigureError("a drift point is garbled")
        for name in ("sdl_rise", "sdl_fall"):
            values = getattr(point, name)
            if not isinstance(values, list) or len(values) != len(DRIFT_CODES):
                raise FigureError(f"drift figure {name} has the wrong length")
            for value in values:
                bounded(name, value, "delay")
        for name in ("tap7_rise", "tap7_fall", "phgen_clock", "phgen_data"):
            bounded(name, getattr(point, name), "delay")
        for name in DECISIONS:
            bounded(name, getattr(point, name), "decision")
        for name in POINT_LINK:
            bounded(name, getattr(point, name), "level" if name.endswith("_shift") else "small")
        finite("temp_c", point.temp_c)
        finite("vdd", point.vdd)
    return figures


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"figure {name} = {value!r} is no finite number")


def bounded(name, value, kind):
    finite(name, value)
    low, high = LIMITS[kind]
    if not low <= value <= high:
        raise FigureError(f"figure {name} = {value:.4g} lies outside {low:.3g}..{high:.3g}")


# FILES

def save(figures, path):
    check(figures)
    Path(path).write_text(json.dumps(dataclasses.asdict(figures), indent=1) + "\n")


def load(path):
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FigureError(f"{path}: {error}") from None
    if not isinstance(table, dict):
        raise FigureError(f"{path}: no table of figures")
    names = {item.name for item in dataclasses.fields(Figures)}
    # figures added since a file was written keep their defaults
    missing = sorted(names - set(table) - OPTIONAL)
    if missing:
        raise FigureError(f"{path}: figures missing: {', '.join(missing)}")
    unknown = sorted(set(table) - names)
    if unknown:
        raise FigureError(f"{path}: unknown figures: {', '.join(unknown)}")
    points = []
    point_names = {item.name for item in dataclasses.fields(DriftPoint)}
    if not isinstance(table["drift"], list):
        raise FigureError(f"{path}: the drift points are no list")
    for entry in table["drift"]:
        if (not isinstance(entry, dict) or not set(entry) <= point_names
                or not point_names - set(entry) <= set(POINT_LINK)):
            raise FigureError(f"{path}: a drift point is garbled")
        points.append(DriftPoint(**entry))
    table["drift"] = points
    return check(Figures(**table))


# MEASUREMENT

def drift_settings(setting, supplies=None):
    """Temperature and supply of the drift points beside a corner: the other end of the
    temperature range at the corner's supply, and the other end of the 5% supply step at the
    corner's temperature (both ways from 1.80 V at tt). `supplies` gives the supply points at the
    corner's temperature in place of those (model.long's 10% step)."""
    temp = corners.load()[setting.corner]["temp"]
    other_temp = -40.0 if temp > 0 else 105.0
    if supplies is not None:
        return [(other_temp, setting.vdd)] + [(temp, float(vdd)) for vdd in supplies]
    nominal = 1.80
    if setting.vdd < nominal - 0.01:
        supplies = [nominal]
    elif setting.vdd > nominal + 0.01:
        supplies = [nominal]
    else:
        supplies = [round(nominal * 0.95, 3), round(nominal * 1.05, 3)]
    return [(other_temp, setting.vdd)] + [(temp, vdd) for vdd in supplies]


def measure(setting, drift=True, supplies=None):
    """Every block figure at the setting's corner and, with drift, at its drift points, from the
    decks of model.decks, three ngspice runs at once; ngspice's CPU seconds of each deck go into
    cpu_s. Without drift the drift points are left out and neither drift deck of the phase
    generator or the link runs. `supplies` goes to drift_settings."""
    from model import decks

    temp = corners.load()[setting.corner]["temp"]
    points = drift_settings(setting, supplies) if drift else []
    with ThreadPoolExecutor(2) as pool:
        sdl_run = pool.submit(decks.measure_sdl, setting, points)
        mpd_run = pool.submit(decks.measure_mpd, setting)
        phgen_run = pool.submit(decks.measure_phgen_drift, setting, points) if drift else None
        link = decks.measure_link(setting)
        link_run = (pool.submit(decks.measure_link_drift, setting, points, link["vref_ratio"])
                    if drift else None)
        back = decks.measure_backend(setting, points, link)
        line, flips = sdl_run.result(), mpd_run.result()
        phgen = phgen_run.result() if drift else {"shifts": []}
        pads = link_run.result() if drift else {"shifts": []}
    cpu = {"link": link.pop("cpu"), "sdl": line.pop("cpu"), "dq_path": back.pop("cpu"),
           "mpd": flips.pop("cpu")}
    if drift:
        cpu["phgen_drift"] = phgen.pop("cpu")
        cpu["link_drift"] = pads.pop("cpu")
    window = decks.deser_window(setting)
    # the samplers' decision points at the drift points are held at the corner's
    drift = [DriftPoint(temp_c=point_temp, vdd=point_vdd, **line["drift"][index],
                        decision_d=back["decision_d"], decision_e=back["decision_e"],
                        phgen_clock=back["phgen_clock"] + phgen["shifts"][index]["phgen_clock"],
                        phgen_data=back["phgen_data"] + phgen["shifts"][index]["phgen_data"],
                        **pads["shifts"][index])
             for index, (point_temp, point_vdd) in enumerate(points)]
    figures = Figures(
        corner=setting.corner,
        generated_by=f"python3 -m model.figures --corner {setting.corner}",
        temp_c=temp, vdd=setting.vdd, vddq=setting.vddq,
        provisional=window.pop("provisional"),
        **{k: v for k, v in link.items()},
        **{k: v for k, v in line.items() if k != "drift"},
        **{k: v for k, v in back.items() if k != "drift"},
        **flips, **window, drift=drift, cpu_s=cpu)
    return check(figures)


def main():
    parser = argparse.ArgumentParser(description="block figures of the slice at one corner")
    parser.add_argument("--corner", help="corner name, when run outside signoff")
    parser.add_argument("--write", help="JSON file to write")
    parser.add_argument("--netlist", help="Magic's extraction of both delay lines in one file, "
                        "for a run outside signoff")
    args = parser.parse_args()
    try:
        if args.netlist:
            corner = args.corner or "tt"
            run_block.extracted_environment(corner, args.netlist,
                                            corners.ROOT / "build" / "figures" / corner)
        setting = Setting(args.corner)
        figures = measure(setting)
        if args.netlist:
            figures.generated_by += f" --netlist {args.netlist}"
        if args.write:
            figures.generated_by += f" --write {args.write}"
            save(figures, args.write)
    except (spice.SimulationError, FigureError, ValueError, OSError) as error:
        print(f"model figures failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.cpu_s.items():
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"cpu_s = {sum(figures.cpu_s.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
