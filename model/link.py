"""Bit-by-bit model of the DQ and DQS link, from the pads to the samplers' decisions."""

import math

import numba
import numpy as np

from model.figures import DRIFT_CODES, POINT_LINK, RUN_LENGTHS, SDL_CODES
from outdrift.lanedeck import FINE_UNITS, UI

# RANDOM JITTER AND NOISE, SEEDED
CLOCK_JITTER = 2.0e-12      # rms, each sampling clock edge, strobe path and phase generator
PAD_NOISE = 2.0e-3          # rms, at the receiver input; moves a crossing by noise / pad slope
QUIET = 100e-9              # a spell without strobe at least this long gives first-edge delays
CONTEXT = 24                # bits of pulse response kept before a crossing
BISECTIONS = 32


# PAD CROSSINGS

@numba.njit(cache=True)
def pad_level(bits, pulse, step, start, ui, moment):
    """Pad above its low level at `moment`: the sum of the pulse responses of the high bits."""
    total = 0.0
    last = min(len(bits) - 1, int((moment - start) / ui) + 1)
    first = max(0, last - len(pulse) * step / ui - 1)
    for index in range(int(first), last + 1):
        if bits[index]:
            offset = (moment - start - index * ui) / step
            if 0.0 <= offset < len(pulse) - 1:
                whole = int(offset)
                share = offset - whole
                total += pulse[whole] * (1.0 - share) + pulse[whole + 1] * share
    return total


@numba.njit(cache=True)
def pad_crossings(bits, pulse, step, start, ui, threshold, latency):
    """Time at which the pad crosses the threshold for each bit that differs from the one
    before it, NaN elsewhere; bisected within half a UI of the isolated edge's crossing."""
    times = np.full(len(bits), np.nan)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        low = start + index * ui + latency - 0.5 * ui
        high = low + ui
        rising = bits[index] == 1
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            above = pad_level(bits, pulse, step, start, ui, middle) > threshold
            if above == rising:
                high = middle
            else:
                low = middle
        times[index] = 0.5 * (low + high)
    return times


def edge_latency(pulse, step, threshold):
    """Where a single rising edge from a long run of zeros crosses the threshold."""
    rise = np.cumsum(pulse[::-1])[::-1]
    settled = np.convolve(pulse, np.ones(int(round(UI / step))))[:len(pulse)]
    above = np.nonzero(settled > threshold)[0]
    if not len(above) or rise[0] <= 0:
        raise ValueError("the pulse response never crosses the threshold")
    return float(above[0] * step)


# DRIFT

def blend(corner_value, points, temp_c, vdd, corner_temp, corner_vdd, value):
    """A figure at (temp_c, vdd), linear in temperature from the corner to the temperature
    point and piecewise linear in supply through the corner and the supply points."""
    result = corner_value
    temp_points = [point for point in points if point.vdd == corner_vdd]
    if temp_points and temp_c != corner_temp:
        point = temp_points[0]
        result = result + (temp_c - corner_temp) / (point.temp_c - corner_temp) * (
            value(point) - corner_value)
    supply_points = sorted([(corner_vdd, corner_value)]
                           + [(point.vdd, value(point)) for point in points
                              if point.temp_c == corner_temp])
    if len(supply_points) > 1 and vdd != corner_vdd:
        supplies = [supply for supply, _ in supply_points]
        values = [figure for _, figure in supply_points]
        index = int(np.clip(np.searchsorted(supplies, vdd) - 1, 0, len(supplies) - 2))
        share = (vdd - supplies[index]) / (supplies[index + 1] - supplies[index])
        at_vdd = values[index] + share * (values[index + 1] - values[index])
        result = result + at_vdd - corner_value
    return result


# THE LINK

class Link:
    def __init__(self, figures, seed, skew=0.0):
        self.figures = figures
        self.skew = float(skew)
        self.random = np.random.default_rng(seed)
        self.threshold = figures.vref_ratio * figures.vddq - figures.pad_low
        self.pulses = {lane: np.asarray(getattr(figures, f"pulse_{lane}"), dtype=float)
                       for lane in ("dq", "dqs")}
        self.latency = {lane: edge_latency(pulse, figures.pulse_step, self.threshold)
                        for lane, pulse in self.pulses.items()}
        self.path = {1: np.asarray(figures.path_rise), 0: np.asarray(figures.path_fall)}
        # a class of edges that the DQ path deck lost even once is lost every time
        self.path_lost = {1: np.asarray(figures.path_lost_rise) > 0,
                          0: np.asarray(figures.path_lost_fall) > 0}
        self.jitter = True
        self.window_errors = 0
        self.strobes = {}
        self.lost = np.zeros(0, dtype=bool)
        self.environment(figures.temp_c, figures.vdd)

    # ENVIRONMENT

    def environment(self, temp_c, vdd):
        """Temperature and supply of the moment. VDDQ follows VDD by the corner's ratio and VREF
        stays its share of VDDQ, so the drift points' link deck moves the pad crossings of DQ
        and DQS and the receiver's delay, rising and falling apart."""
        figures = self.figures
        self.temp_c, self.vdd = float(temp_c), float(vdd)
        self.vddq = self.vdd * figures.vddq / figures.vdd
        args = (figures.drift, self.temp_c, self.vdd, figures.temp_c, figures.vdd)
        self.sdl = {}
        for rising, table, name in ((1, figures.sdl_rise, "sdl_rise"),
                                    (0, figures.sdl_fall, "sdl_fall")):
            moved = [blend(table[SDL_CODES.index(code)], *args,
                           value=lambda point, k=k, n=name: getattr(point, n)[k])
                     - table[SDL_CODES.index(code)] for k, code in enumerate(DRIFT_CODES)]
            shift = np.interp(SDL_CODES, DRIFT_CODES, moved)
            self.sdl[rising] = np.asarray(table) + shift
        self.codes_table = {rising: np.interp(np.arange(FINE_UNITS + 1), SDL_CODES, delays)
                            for rising, delays in self.sdl.items()}
        self.readings = {}
        self.taps = {}
        for rising, table, name in ((1, figures.tap_rise, "tap7_rise"),
                                    (0, figures.tap_fall, "tap7_fall")):
            scale = blend(table[-1], *args, value=lambda point, n=name: getattr(point, n))
            self.taps[rising] = np.asarray(table) * scale / table[-1]
        self.decision_d = blend(figures.decision_d, *args, value=lambda point: point.decision_d)
        self.decision_e = blend(figures.decision_e, *args, value=lambda point: point.decision_e)
        clock = blend(figures.phgen_clock, *args, value=lambda point: point.phgen_clock)
        data = blend(figures.phgen_data, *args, value=lambda point: point.phgen_data)
        self.clock_shift = clock - figures.phgen_clock
        self.data_shift = data - figures.phgen_data
        moved = {name: blend(0.0, *args, value=lambda point, n=name: getattr(point, n))
                 for name in POINT_LINK}
        self.link_shift = {
            "dq": {1: moved["pad_shift_rise"] + moved["rx_shift_rise"],
                   0: moved["pad_shift_fall"] + moved["rx_shift_fall"]},
            "dqs": {1: moved["dqs_shift_rise"] + moved["rx_shift_rise"],
                    0: moved["dqs_shift_fall"] + moved["rx_shift_fall"]}}
        self.pad_shift = (moved["pad_shift_rise"] + moved["pad_shift_fall"]) / 2
        self.dqs_pad_shift = (moved["dqs_shift_rise"] + moved["dqs_shift_fall"]) / 2
        self.rx_shift = (moved["rx_shift_rise"] + moved["rx_shift_fall"]) / 2
        self.pad_high_shift = moved["pad_high_shift"]
        self.strobes = {}

    def line(self, tap, code, rising):
        """Delay of a fine section of the strobe line on a tap at a code."""
        return self.codes_table[rising][code] + self.taps[rising][tap]

    def step(self):
        """Mean delay a fine code at the present environment, rise and fall together."""
        return (self.line(0, FINE_UNITS, 1) + self.line(0, FINE_UNITS, 0) - self.line(0, 0, 1)
                - self.line(0, 0, 0)) / 2 / FINE_UNITS

    def per_ui(self):
        return UI / self.step()

    # DQ SIDE

    def dq_crossings(self, bits):
        """Crossings at dq - dqb for each transition of the bits, NaN elsewhere: the pad by the
        pulse responses, the receiver, then the DQ path's delay by the run before the edge.
        A transition of a class that the DQ path loses stays NaN and is marked in self.lost."""
        figures = self.figures
        bits = np.asarray(bits, dtype=np.int8)
        pad = pad_crossings(bits, self.pulses["dq"], figures.pulse_step, self.skew, UI,
                            self.threshold, self.latency["dq"])
        rising = np.concatenate(([0], bits[1:]))
        shift = self.link_shift["dq"]
        received = pad + np.where(rising == 1, figures.rx_rise + shift[1],
                                  figures.rx_fall + shift[0])
        index = np.nonzero(~np.isnan(received))[0]
        previous = np.concatenate(([0], index[:-1]))
        runs = np.minimum(index - previous, RUN_LENGTHS) - 1
        delay = np.where(bits[index] == 1, self.path[1][runs], self.path[0][runs])
        lost = np.where(bits[index] == 1, self.path_lost[1][runs], self.path_lost[0][runs])
        dq = np.full(len(bits), np.nan)
        dq[index] = received[index] + delay + self.data_shift + self.dq_line_shift()
        dq[index[lost]] = np.nan
        self.lost = np.zeros(len(bits), dtype=bool)
        self.lost[index[lost]] = True
        return received, dq

    def dq_line_shift(self):
        """Drift of the DQ line at its fixed code, which the DQ path figures hold at the corner."""
        from outdrift.lanedeck import DQ_FINE
        corner = (np.interp(DQ_FINE, SDL_CODES, self.figures.sdl_rise)
                  + np.interp(DQ_FINE, SDL_CODES, self.figures.sdl_fall)) / 2
        now = (np.interp(DQ_FINE, SDL_CODES, self.sdl[1])
               + np.interp(DQ_FINE, SDL_CODES, self.sdl[0])) / 2
        return now - corner

    # STROBE SIDE

    def strobe_crossings(self, count, idle_before):
        """Receiver output crossings of DQS for strobe edges 0..count-1, edge k rising for
        even k, after a quiet line."""
        if count in self.strobes:
            return self.strobes[count]
        figures = self.figures
        pattern = np.zeros(count + 1, dtype=np.int8)
        pattern[1::2] = 1
        pad = pad_crossings(pattern, self.pulses["dqs"], figures.pulse_step, -UI, UI,
                            self.threshold, self.latency["dqs"])[1:]
        rising = np.arange(count) % 2 == 0
        shift = self.link_shift["dqs"]
        self.strobes[count] = (pad + np.where(rising, figures.rx_rise + shift[1],
                                              figures.rx_fall + shift[0]), rising)
        return self.strobes[count]

    def clocks(self, codes, count, idle_before):
        """Decision moments of the data and edge samplers on each strobe edge."""
        figures = self.figures
        strobe, rising = self.strobe_crossings(count, idle_before)
        moments = {}
        for group, tap, code, phase, clock, decision in (
                ("d", codes.sel_d, codes.fine_d, figures.phase_d, figures.phgen_clock,
                 self.decision_d),
                ("e", codes.sel_e, codes.fine_e, figures.phase_e, figures.phgen_clock_e,
                 self.decision_e)):
            line = np.where(rising, self.line(tap, code, 1), self.line(tap, code, 0))
            if idle_before >= QUIET and count:
                line[0] += figures.first_rise
                if count > 1:
                    line[1] += figures.first_fall
            moments[group] = (strobe + line + clock + self.clock_shift
                              + np.asarray(phase)[np.arange(count) % 4] + decision)
        return moments

    # SAMPLES

    def sample(self, bits, codes, idle_before=0.0):
        """Data and edge samples taken on strobe edge k for every bit k: the level of dq - dqb
        at each sampler's decision moment, with the seeded jitter and noise. Edge samples taken
        outside deser's window come from the neighbouring frame."""
        codes.check()
        bits = np.asarray(bits, dtype=np.int8)
        count = len(bits)
        _, dq = self.dq_crossings(bits)
        if idle_before >= QUIET:
            first = np.nonzero(~np.isnan(dq))[0]
            for index in first[:2]:
                dq[index] += self.figures.first_rise if bits[index] else self.figures.first_fall
        moments = self.clocks(codes, count, idle_before)
        seen, read = dq, dict(moments)
        if self.jitter:
            slopes = np.where(bits == 1, self.figures.pad_slew_rise, -self.figures.pad_slew_fall)
            seen = dq + self.random.normal(0.0, PAD_NOISE, count) / slopes
            spread = math.hypot(CLOCK_JITTER, self.figures.aperture)
            read = {group: moment + self.random.normal(0.0, spread, count)
                    for group, moment in moments.items()}
        d = levels(bits, seen, read["d"])
        e = levels(bits, seen, read["e"])
        offset = float(np.mean(moments["e"] - moments["d"]))
        self.last = {"bits": bits, "dq": dq, "moments": moments, "lost": self.lost.copy()}
        if not self.figures.deser_low < offset < self.figures.deser_high:
            self.window_errors += 1
            e = np.roll(e, -8 if offset < self.figures.deser_low else 8)
        return d.astype(np.int8), e.astype(np.int8)

    def margins(self):
        """For each data decision of the last burst, without random jitter, its distance from
        the nearer of the two crossings that bound the run of bits it reads; 0 where a lost
        transition lies between them."""
        return decision_margins(self.last["dq"], self.last["moments"]["d"], self.last["lost"])

    # MASTER

    def master(self, codes):
        """Readings of mpd_r and mpd_f at the present environment: mpd_r reads 1 when the
        master falls after the rise of outd that samples it by more than its flip offset,
        mpd_f reads 1 when the master rises before the fall of outd that samples it."""
        key = (codes.sel_d, codes.fine_d, codes.fine_m)
        if not self.jitter and key in self.readings:
            return self.readings[key]
        figures = self.figures
        strobe, _ = self.strobe_crossings(8, 0.0)
        rise, fall = strobe[4], strobe[5]
        period = strobe[6] - strobe[4]
        data_rise = rise + self.line(codes.sel_d, codes.fine_d, 1)
        data_fall = fall + self.line(codes.sel_d, codes.fine_d, 0)
        master_rise = rise + self.line(codes.sel_d, codes.fine_m, 1)
        master_fall = fall + self.line(codes.sel_d, codes.fine_m, 0)
        noise = self.random.normal(0.0, CLOCK_JITTER, 2) if self.jitter else np.zeros(2)
        # the rise of outd after the master's fall and the fall of outd after the master's rise
        offset_r = master_fall - nearest_after(data_rise, period, master_fall) + noise[0]
        offset_f = master_rise - nearest_after(data_fall, period, master_rise) + noise[1]
        self.readings[key] = (int(offset_r > figures.mpd_r_flip),
                              int(offset_f < figures.mpd_f_flip))
        return self.readings[key]

    def rclk_delay(self, codes):
        """Source strobe edge to the data clocks of the phase generator, at the codes."""
        strobe, _ = self.strobe_crossings(4, 0.0)
        return float(strobe[2] + self.line(codes.sel_d, codes.fine_d, 1)
                     + self.figures.phgen_clock + self.clock_shift - 2 * UI)

    # EYES

    def eyes(self, bits):
        """Eye width at the receiver output and at dq - dqb, without random jitter, as the
        UI less the spread of the crossings about their bit boundaries."""
        bits = np.asarray(bits, dtype=np.int8)
        received, dq = self.dq_crossings(bits)
        widths = []
        for times in (received, dq):
            if times is dq and self.lost.any():
                widths.append(0.0)
                continue
            index = np.nonzero(~np.isnan(times))[0]
            folded = times[index] - index * UI
            widths.append(UI - float(np.ptp(folded)))
        return widths[0] / UI, widths[1] / UI


def nearest_after(edge, period, moment):
    """The edge of a periodic train that follows `moment` within half a period either side of
    one period's lag, from one of its edges and its period."""
    turns = np.round((moment - edge) / period)
    return edge + turns * period


def levels(bits, dq, moments):
    """The level of dq - dqb at each decision moment: the bit after the last crossing before
    it, or the first bit when none came yet."""
    index = np.nonzero(~np.isnan(dq))[0]
    times = np.maximum.accumulate(dq[index]) if len(index) else dq[index]
    found = np.searchsorted(times, moments, side="right") - 1
    result = np.where(found >= 0, bits[index[np.maximum(found, 0)]] if len(index) else bits[0],
                      bits[0])
    return np.asarray(result)


def decision_margins(dq, moments, lost=None):
    """Distance of each decision from the crossings at the start and end of the bit it reads, 0
    where a lost transition lies between the two."""
    index = np.nonzero(~np.isnan(dq))[0]
    times = np.maximum.accumulate(dq[index])
    found = np.searchsorted(times, moments, side="right") - 1
    margin = np.full(len(moments), np.nan)
    inside = (found >= 0) & (found + 1 < len(times))
    before = moments[inside] - times[found[inside]]
    after = times[found[inside] + 1] - moments[inside]
    margin[inside] = np.minimum(before, after)
    if lost is not None and np.any(lost):
        counts = np.concatenate(([0], np.cumsum(lost)))
        start, stop = index[found[inside]], index[found[inside] + 1]
        closed = counts[stop] - counts[start + 1] > 0
        margin[np.nonzero(inside)[0][closed]] = 0.0
    return margin
