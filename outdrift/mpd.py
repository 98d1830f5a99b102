"""Flip points of the sdl's two master phase detector flops under the lane's strobe.

Runs benches/blocks/sdl_mpd.sp at one corner, one master code a run with the data section at code
0, and bisects for each flop the master code at which its output changes. The master lag is taken
on the edge that the flop samples: mpd_r takes the master's falling edge on the rise of outd, so its
lag is outm's falling crossing minus outd's; mpd_f takes the master's rising edge on the fall of
outd, so its lag is outm's rising crossing minus outd's.
"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from outdrift import corners, eye, path, run_block, spicedata
from outdrift.spice import SimulationError, check_mode, write_spiceinit

ROOT = corners.ROOT
DECK = ROOT / "benches" / "blocks" / "sdl_mpd.sp"
TABLE = "sdl_mpd.txt"
UI = 500e-12
PERIOD = 2 * UI
SETTLE = 18e-9              # strobe edges before this are left out
MID_SHARE = 0.2             # most of the time a detector output may spend between levels
PARALLEL = 2                # ngspice runs at once
# Master code near one UI at each corner from the sdl deck's mean step; a start, not a result
GUESS = {"tt": 93, "ss_cold": 52, "ss_hot": 57, "ff_hot": 170}
STEP_CODE = 64              # start for another corner
LOW, HIGH = 0.2, 0.8        # detector output levels, fractions of VDD
LAG_SPREAD = 3e-12          # largest spread of one lag over the periods read

# (flop, master edge it samples: +1 rising, -1 falling, its reading with the master early)
FLOPS = (("mpd_r", -1, 0), ("mpd_f", 1, 1))
EARLY = {flop: early for flop, _, early in FLOPS}


# MEASUREMENT

def lag(time, outd, outm, threshold, direction, after):
    """Mean delay of outm's crossings after outd's in one direction, and their count.

    Each outd crossing after `after` pairs with the outm crossing of the same direction that lies
    from a quarter period before it to three quarters after it, so lags from -0.5 to 1.5 UI read
    right. Every outd crossing must find exactly one, and the lags must agree.
    """
    rising = direction > 0
    data = eye.crossings(time, outd, threshold, rising)
    master = eye.crossings(time, outm, threshold, rising)
    data = data[(data > after) & (data < time[-1] - PERIOD)]
    if len(data) < 3:
        raise ValueError("too few outd crossings for a lag")
    lags = []
    for moment in data:
        near = master[(master >= moment - PERIOD / 4) & (master < moment + 3 * PERIOD / 4)]
        if len(near) != 1:
            raise ValueError(f"{len(near)} outm crossings for the outd crossing at {moment:.4e} s")
        lags.append(near[0] - moment)
    lags = np.array(lags)
    if lags.max() - lags.min() > LAG_SPREAD:
        raise ValueError(f"the lag moves by {(lags.max() - lags.min()) * 1e12:.2f} ps over the run")
    return float(lags.mean()), len(lags)


def level(time, volts, vdd, after):
    """0 or 1 for a detector output after `after`, by the logic level it holds longest.

    Next to its flip point a flop may decide one way in some strobe periods and the other way in
    others, so the reading is the level held for most of the time. An output that spends more than
    MID_SHARE of the time between the logic levels, or holds both about equally long, is an error.
    """
    inside = time >= after
    if inside.sum() < 10:
        raise ValueError("too few samples of a detector output")
    spans = np.diff(time[inside])
    values = volts[inside][:-1]
    low = spans[values < LOW * vdd].sum()
    high = spans[values > HIGH * vdd].sum()
    if spans.sum() - low - high > MID_SHARE * spans.sum():
        raise ValueError("a detector output does not hold a logic level")
    if abs(high - low) < 0.01 * spans.sum():
        raise ValueError("a detector output holds both levels equally long")
    return int(high > low)


def measure(table, vdd):
    """Figures of one run: lags on both edges, outd's duty error, both detector levels."""
    waves = spicedata.read(table, ["outd", "xsdl.outm", "mpd_r", "mpd_f"])
    time = waves["scale"]
    if time[-1] < SETTLE + 4 * PERIOD:
        raise ValueError("the run ends before enough settled strobe periods")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("the table's time column does not rise")
    half = vdd / 2
    figures = {}
    for name, sign in (("rise", 1), ("fall", -1)):
        figures[f"lag_{name}"], _ = lag(time, waves["outd"], waves["xsdl.outm"], half, sign,
                                        SETTLE)
    figures["duty_error"] = path.duty_error(time, waves["outd"], half, SETTLE)
    for flop, _, _ in FLOPS:
        figures[flop] = level(time, waves[flop], vdd, SETTLE)
    return figures


# SEARCH

class Search:
    """Bisects both flops together, running the codes each step needs at most PARALLEL at once.

    run(code) gives the figures of one run; every code runs once. The first two runs, at code 0
    and at `guess`, give each edge's lag against the code; each flop's bracket starts from the
    code where that line reaches its flip lag (outd's low time for mpd_r, its high time for
    mpd_f) and widens until one end reads early and the other late, and is then bisected.
    """

    def __init__(self, run, guess=STEP_CODE):
        self.run = run
        self.guess = guess
        self.figures = {}

    def fetch(self, codes):
        wanted = sorted({code for code in codes if code not in self.figures})
        if not wanted:
            return
        with ThreadPoolExecutor(PARALLEL) as pool:
            for code, figures in zip(wanted, pool.map(self.run, wanted)):
                self.figures[code] = figures

    def reading(self, flop, code):
        return self.figures[code][flop]

    def estimates(self):
        """For each flop the code, as a real number, where its lag meets its flip lag."""
        self.fetch([0, self.guess])
        base, upper = self.figures[0], self.figures[self.guess]
        duty = upper["duty_error"]
        found = {}
        for flop, edge, _ in FLOPS:
            key = "lag_rise" if edge > 0 else "lag_fall"
            step = (upper[key] - base[key]) / self.guess
            if step <= 0:
                raise ValueError("the master delay does not grow with its code")
            target = UI + duty if edge > 0 else UI - duty
            found[flop] = (target - base[key]) / step
        return found

    def brackets(self):
        """For each flop a code that reads early and the next code up that reads late."""
        low, high, width = {}, {}, {}
        for flop, estimate in self.estimates().items():
            low[flop] = min(254, max(1, int(np.floor(estimate))))
            high[flop] = low[flop] + 1
            width[flop] = 1
        for _ in range(10):
            self.fetch(list(low.values()) + list(high.values()))
            settled = True
            for flop, _, _ in FLOPS:
                if self.reading(flop, low[flop]) != EARLY[flop]:
                    if low[flop] == 1:
                        raise ValueError(f"{flop} reads late at code 1")
                    high[flop] = low[flop]
                    low[flop] = max(1, low[flop] - width[flop])
                    width[flop] *= 2
                    settled = False
                elif self.reading(flop, high[flop]) == EARLY[flop]:
                    if high[flop] == 255:
                        raise ValueError(f"{flop} reads early at code 255")
                    low[flop] = high[flop]
                    high[flop] = min(255, high[flop] + width[flop])
                    width[flop] *= 2
                    settled = False
            if settled:
                return low, high
        raise ValueError("no bracket of the flip found")

    def flips(self):
        """For each flop the codes (early, late) on either side of its flip."""
        low, high = self.brackets()
        while any(high[flop] - low[flop] > 1 for flop, _, _ in FLOPS):
            middles = {flop: (low[flop] + high[flop]) // 2 for flop, _, _ in FLOPS
                       if high[flop] - low[flop] > 1}
            self.fetch(middles.values())
            for flop, middle in middles.items():
                if self.reading(flop, middle) == EARLY[flop]:
                    low[flop] = middle
                else:
                    high[flop] = middle
        return {flop: (low[flop], high[flop]) for flop, _, _ in FLOPS}


def report(search, flips):
    """The printed figures of one corner from a finished search."""
    base = search.figures[0]
    codes = sorted(search.figures)
    top = codes[-1]
    step = ((search.figures[top]["lag_rise"] + search.figures[top]["lag_fall"])
            - (base["lag_rise"] + base["lag_fall"])) / 2 / top
    figures = {"master_minus_data_equal_code_rise_ps": base["lag_rise"] * 1e12,
               "master_minus_data_equal_code_fall_ps": base["lag_fall"] * 1e12,
               "step_mean_ps": step * 1e12}
    duties = []
    for flop, edge, _ in FLOPS:
        key = "lag_rise" if edge > 0 else "lag_fall"
        early, late = flips[flop]
        lags = [search.figures[code][key] for code in (early, late)]
        flip = sum(lags) / 2
        figures[f"{flop}_code_early"] = early
        figures[f"{flop}_code_late"] = late
        figures[f"{flop}_lag_early_ps"] = lags[0] * 1e12
        figures[f"{flop}_lag_late_ps"] = lags[1] * 1e12
        figures[f"{flop}_lag_early_codes_ps"] = early * step * 1e12
        figures[f"{flop}_lag_late_codes_ps"] = late * step * 1e12
        figures[f"{flop}_flip_ps"] = flip * 1e12
        figures[f"{flop}_flip_ui"] = flip / UI
        figures[f"{flop}_flip_error_ps"] = (flip - UI) * 1e12
        duties += [search.figures[code]["duty_error"] for code in (early, late)]
    figures["outd_duty_error_ps"] = float(np.mean(duties)) * 1e12
    figures["runs"] = len(codes)
    return figures


# RUN

def run(corner, code, folder):
    """One run of the deck at a master code; returns its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corners.header(corner))
    write_spiceinit(folder)
    (folder / "cells.spice").write_text(run_block.cell_netlist())
    title, _, body = DECK.read_text().partition("\n")
    if ".param codem=0\n" not in body:
        raise SimulationError(f"{DECK.name} has no line .param codem=0")
    body = body.replace(".param codem=0\n", f".param codem={int(code)}\n")
    body = body.replace("$ROOT", str(ROOT))
    (folder / DECK.name).write_text(f"{title}\n.include header.spice\n.include cells.spice\n{body}")
    table = folder / TABLE
    table.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                            text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not table.exists():
        raise SimulationError(f"ngspice failed, see {folder / 'run.log'}")
    check_mode(result.stdout + result.stderr, str(folder / "run.log"))
    return measure(table, corners.load()[corner]["vdd"])


def main():
    parser = argparse.ArgumentParser(description="flip points of the sdl's master detector flops")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="run folder, default build/blocks/sdl_mpd/CORNER")
    args = parser.parse_args()
    folder = Path(args.folder) if args.folder else ROOT / "build" / "blocks" / "sdl_mpd" / args.corner
    search = Search(lambda code: run(args.corner, code, folder / f"code_{code:03d}"),
                    GUESS.get(args.corner, STEP_CODE))
    try:
        figures = report(search, search.flips())
    except (SimulationError, ValueError, OSError) as error:
        print(f"sdl_mpd failed: {error}", file=sys.stderr)
        return 1
    print(f"corner = {args.corner}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
