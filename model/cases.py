"""Drift, idle and error-rate cases of the model, each from trained codes with a fixed seed."""

import math

import numpy as np

from model import loop
from model.link import CLOCK_JITTER, PAD_NOISE, Link
from outdrift import corners, prbs
from outdrift.lanedeck import FINE_UNITS, UI, Codes

WORD_BITS = 32
WORD = 16e-9                # word clock period
TICKS = 4                   # clk250 cycles a word, one master step each at most
LATENCY_WORDS = 3           # words sampled at one set of codes; see Slice.chunk
CONTEXT_BITS = 24           # bits sent before a word, for the pulse responses' tails
RAMP = 1e-3                 # -40 to 105 C
STEP_EDGE = 100e-9          # supply step's linear edge
SETTLE_WORDS = 1500         # words at the step's first supply before it
AFTER_STEP_WORDS = 500
END_WORDS = 300             # last words of a step case, for the spread at its last supply
IDLE = 100e-6
BURST_WORDS = 8
TARGET_BER = 1e-12
STEADY_WORDS = 6000         # steady case, for the loops' dither
STEADY_SKIP = 1000          # words left to settle before the spread is taken
TEMP_RANGE = (-40.0, 105.0)
ROOM = 14                   # codes kept below the data code and above the master for drift


# STARTING CODES

def centre_codes(link, tap=None):
    """Codes that put the data samplers in the middle of the eye at the samplers, the edge
    samplers half a UI later and the master one UI above the data code. The lowest tap, and on
    it the lowest eye centre, whose data code keeps ROOM codes below it and whose master keeps
    ROOM codes below the top wins, since the delay that supply and temperature move grows with
    the data code. Without random jitter."""
    jitter, link.jitter = link.jitter, False
    try:
        bits = prbs.prbs7(254)
        per_ui = link.per_ui()
        lead = round(per_ui / 2 + (link.decision_d - link.decision_e) / link.step())
        for sel in range(8) if tap is None else [tap]:
            margins = []
            for fine_d in range(0, FINE_UNITS + 1 - round(per_ui)):
                codes = Codes(sel, fine_d, sel, fine_d + lead, fine_d + round(per_ui))
                link.sample(bits, codes)
                margins.append(np.nanmin(link.margins()[40:]))
            margins = np.asarray(margins)
            for fine_d in range(ROOM, len(margins) - ROOM):
                local = margins[max(0, fine_d - 2):fine_d + 3]
                if margins[fine_d] == local.max() and margins[fine_d] > 0.3 * UI:
                    return Codes(sel, fine_d, sel, fine_d + lead, fine_d + round(per_ui))
        raise RuntimeError("no tap holds an eye centre with room for drift")
    finally:
        link.jitter = jitter


OFFSET_BACK = 8     # a sample may read up to this many bits before its strobe edge's own bit


def bit_offset(link, codes, bits):
    """How many bits after strobe edge k the data sample k reads, by correlation: the offset
    with the fewest differing bits, which a closed eye leaves above zero. The offset is negative
    when the strobe reaches the samplers more than the delay it is aligned to ahead of the data:
    a slower strobe line trains to lower codes, and below some code its samples read the bit
    before."""
    jitter, link.jitter = link.jitter, False
    d, _ = link.sample(bits, codes)
    link.jitter = jitter
    offsets = range(-OFFSET_BACK, 40)
    wrong = [np.count_nonzero(d[40:200] != bits[40 + offset:200 + offset]) for offset in offsets]
    if min(wrong) >= 40:
        raise RuntimeError("no bit offset aligns the data samples with the bits sent")
    return offsets[int(np.argmin(wrong))]


# TRACKING

class Slice:
    """The link under the loops: trained codes, the tracking and master loops stepped word by
    word with the RTL's arithmetic."""

    def __init__(self, figures, codes, per_ui, seed, params):
        self.link = Link(figures, seed)
        self.codes = Codes(codes.sel_d, codes.fine_d, codes.sel_e, codes.fine_e, codes.fine_m)
        self.per_ui = int(per_ui)
        self.tracker = loop.Tracker(params)
        self.fine_max = params["FINE_MAX"]
        self.master = loop.MasterLoop(params, self.codes.fine_m)
        self.master_seen = [(self.codes.fine_d, self.codes.fine_m)] * self.master.latency
        self.stream = prbs.prbs7(127 * 64)
        self.sent = 0
        self.offset = bit_offset(self.link, self.codes, self.stream[:400])
        self.pending = []
        self.previous = None
        self.errors = 0
        self.words = 0
        self.margin = math.inf
        self.edge_error = 0.0
        self.trace = []             # (word, sampling point error, master error, data code, master)

    def next_bits(self, count):
        index = (self.sent + np.arange(count)) % len(self.stream)
        self.sent += count
        return self.stream[index]

    def chunk(self, history, bits):
        """CHUNK_WORDS words of traffic after `history` bits at the present codes: samples,
        errors, margins and votes. The votes of a chunk move the codes one chunk later, so a
        word's votes act LATENCY_WORDS to 2 * LATENCY_WORDS - 1 words after it."""
        window = np.concatenate((history, bits, self.next_lookahead()))
        d, e = self.link.sample(window, self.codes)
        first = len(history) - self.offset
        margins = self.link.margins()[first:first + len(bits)]
        if np.any(~np.isnan(margins)):
            self.margin = min(self.margin, float(np.nanmin(margins)))
        self.errors += int(np.count_nonzero(d[first:first + len(bits)] != bits))
        steps = []
        for start in range(0, len(bits), WORD_BITS):
            d_word = d[first + start:first + start + WORD_BITS]
            e_word = e[first + start:first + start + WORD_BITS]
            vote, transitions = loop.alexander(d_word, e_word, self.previous)
            self.previous = (int(d_word[-1]), int(e_word[-1]))
            blocked = self.codes.fine_m >= self.fine_max, self.codes.fine_d <= 0
            steps.append((self.tracker.update(vote, transitions, *blocked), transitions))
            self.words += 1
        self.pending.append(steps)
        if len(self.pending) > 1:
            for step, transitions in self.pending.pop(0):
                self.apply(step, transitions)
        self.record(first, len(bits))

    def record(self, first, count):
        """The loop's state after a chunk: where the chunk's data samples sat from the middle of
        the eye (mean sample phase less mean crossing phase less half a UI), and the master's
        distance from one UI after the data section, both at the environment of the moment."""
        dq = self.link.last["dq"][first + self.offset:first + self.offset + count]
        moments = self.link.last["moments"]["d"][first:first + count]
        bits_at = np.arange(count) * UI
        crossing = dq - (bits_at + (first + self.offset) * UI)
        sample = moments - (bits_at + (first + self.offset) * UI)
        error = np.nan
        if np.any(~np.isnan(crossing)):
            error = float(eye_wrap(np.mean(sample) - np.nanmean(crossing) - UI / 2))
        codes, line = self.codes, self.link.line
        master = sum(line(codes.sel_d, codes.fine_m, rising) - line(codes.sel_d, codes.fine_d,
                                                                      rising)
                     for rising in (1, 0)) / 2 - UI
        self.trace.append((self.words, error, master, codes.fine_d, codes.fine_m))

    def apply(self, step, transitions):
        """One word's data code step, its clk250 cycles of master steps, then the edge code as
        the data code plus its offset. The detectors read the codes of MASTER_LATENCY_CYCLES
        cycles before, and the clamp to the band around the data code acts on every cycle, as
        in the logic."""
        edge_offset = self.codes.fine_e - self.codes.fine_d
        self.master.code = self.codes.fine_m
        self.codes.fine_d = int(np.clip(self.codes.fine_d + step, 0, self.fine_max))
        low = self.codes.fine_d + self.per_ui // 2
        high = self.codes.fine_d + self.per_ui + self.per_ui // 2
        for _ in range(TICKS):
            fine_d, fine_m = self.master_seen[-self.master.latency]
            seen = Codes(self.codes.sel_d, fine_d, self.codes.sel_e, self.codes.fine_e, fine_m)
            vote = loop.master_vote(*self.link.master(seen)) if transitions else 0
            self.master.cycle(vote, bool(transitions), low, high)
            self.codes.fine_m = self.master.code
            self.master_seen = (self.master_seen + [(self.codes.fine_d, self.codes.fine_m)])[
                -self.master.latency:]
        edge_offset = loop.offset_step(edge_offset, self.codes.fine_d, self.codes.fine_m,
                                       bool(transitions), step)
        self.codes.fine_e = min(self.fine_max, self.codes.fine_d + edge_offset)
        ideal = self.codes.fine_d + self.link.per_ui() / 2
        self.edge_error = max(self.edge_error,
                              abs(self.codes.fine_e - ideal) * self.link.step())

    def next_lookahead(self):
        index = (self.sent + np.arange(abs(self.offset) + 4)) % len(self.stream)
        return self.stream[index]

    def run(self, environment, words):
        """Continuous traffic for `words` words, the environment a function of time."""
        history = self.next_bits(CONTEXT_BITS)
        for index in range(0, words, LATENCY_WORDS):
            self.link.environment(*environment(index * WORD))
            bits = self.next_bits(WORD_BITS * min(LATENCY_WORDS, words - index))
            self.chunk(history, bits)
            history = bits[-CONTEXT_BITS:]


# CASES

def supplies(corner):
    """The two ends of the 5% supply step at a corner, low first."""
    table = corners.load()[corner]
    vdd = table["vdd"]
    if vdd < 1.79:
        return vdd, 1.80
    if vdd > 1.81:
        return 1.80, vdd
    return 1.71, 1.89


def ramp_case(figures, codes, per_ui, seed, params, rising, ramp=RAMP):
    """The -40 to 105 C ramp over `ramp` (RAMP in CI), up or down, at the corner's supply."""
    start, stop = TEMP_RANGE if rising else TEMP_RANGE[::-1]
    slice_ = Slice(figures, codes, per_ui, seed, params)
    slice_.link.environment(start, figures.vdd)
    slice_.run(lambda time: (start + (stop - start) * min(time / ramp, 1.0), figures.vdd),
               int(ramp / WORD))
    return slice_


def step_case(figures, codes, per_ui, seed, params, up, edge=STEP_EDGE, ends=None):
    """A supply step with a linear edge after SETTLE_WORDS words, up or down between the ends of
    supplies() (the 5% step of CI), or between `ends` (low, high) when given."""
    low, high = supplies(figures.corner) if ends is None else ends
    if ends is not None:
        first, last = (low, high) if up else (high, low)
    elif figures.corner == "tt":
        first, last = (1.80, high) if up else (1.80, low)
    else:
        first, last = (low, high) if up else (high, low)
    slice_ = Slice(figures, codes, per_ui, seed, params)
    begin = SETTLE_WORDS * WORD

    def supply(time):
        share = 1.0 if edge == 0 else min(max((time - begin) / edge, 0.0), 1.0)
        if edge == 0:
            share = float(time >= begin)
        return figures.temp_c, first + (last - first) * share

    slice_.link.environment(*supply(0.0))
    slice_.run(supply, SETTLE_WORDS + AFTER_STEP_WORDS)
    return slice_


def idle_case(figures, codes, per_ui, seed, params):
    """A burst, an idle of IDLE with the codes held while the temperature ramps on, and a
    burst whose words are compared with the words sent by position."""
    slice_ = Slice(figures, codes, per_ui, seed, params)
    temp = figures.temp_c
    rate = (TEMP_RANGE[1] - TEMP_RANGE[0]) / RAMP
    direction = 1.0 if temp < 0 else -1.0
    slice_.link.environment(temp, figures.vdd)
    slice_.run(lambda time: (temp, figures.vdd), 64)
    held = (slice_.codes.sel_d, slice_.codes.fine_d, slice_.codes.sel_e, slice_.codes.fine_e,
            slice_.codes.fine_m)
    slice_.link.environment(temp + direction * rate * IDLE, figures.vdd)
    sent = np.concatenate(([0] * 8, slice_.next_bits(BURST_WORDS * WORD_BITS), [0] * 16))
    padded = np.concatenate((sent, [0] * (abs(slice_.offset) + 4)))
    d, _ = slice_.link.sample(padded, slice_.codes, idle_before=IDLE)
    received = d[:len(sent) - slice_.offset] if slice_.offset else d[:len(sent)]
    errors = int(np.count_nonzero(received[8 - slice_.offset:8 - slice_.offset
                                           + BURST_WORDS * WORD_BITS]
                                  != sent[8:8 + BURST_WORDS * WORD_BITS]))
    assert held == (slice_.codes.sel_d, slice_.codes.fine_d, slice_.codes.sel_e,
                    slice_.codes.fine_e, slice_.codes.fine_m)
    return errors, slice_


def eye_wrap(value):
    """A phase difference into -UI/2..UI/2."""
    return (value + UI / 2) % UI - UI / 2


def step_lag(slice_, begin_words, settle_words=500):
    """Largest distance of the data sampling point and of the master from their settled places
    (means over settle_words before the step) from the step's first word on, in seconds."""
    trace = np.array(slice_.trace, dtype=float).reshape(-1, 5)
    before = (trace[:, 0] > begin_words - settle_words) & (trace[:, 0] <= begin_words)
    after = trace[:, 0] > begin_words
    if not before.any() or not after.any() or np.isnan(trace[before | after, 1]).any():
        raise RuntimeError("the step case's trace does not cover the step")
    lags = [float(np.max(np.abs(trace[after, column] - trace[before, column].mean())))
            for column in (1, 2)]
    return lags[0], lags[1]


def smoothed_lag(slice_, begin_words, settle_words=500, chunks=8):
    """step_lag of the data sampling point over a running mean of `chunks` chunks, which
    leaves the lag without the code's dither."""
    trace = np.array(slice_.trace, dtype=float).reshape(-1, 5)
    if len(trace) < chunks:
        raise RuntimeError("the step case's trace is too short")
    kernel = np.ones(chunks) / chunks
    mean = np.convolve(trace[:, 1], kernel, mode="valid")
    words = trace[chunks - 1:, 0]
    before = (words > begin_words - settle_words) & (words <= begin_words)
    after = words > begin_words
    if not before.any() or not after.any():
        raise RuntimeError("the step case's trace does not cover the step")
    return float(np.max(np.abs(mean[after] - mean[before].mean())))


def steady_case(figures, codes, per_ui, seed, params, words=STEADY_WORDS):
    """Traffic at the corner's own temperature and supply, for the loops' dither."""
    slice_ = Slice(figures, codes, per_ui, seed, params)
    slice_.run(lambda time: (figures.temp_c, figures.vdd), words)
    return slice_


def dither(slice_, skip=STEADY_SKIP):
    """Spread of the data code and of the master code after the first `skip` words, in codes,
    and of the data sampling point in seconds."""
    trace = np.array(slice_.trace, dtype=float).reshape(-1, 5)
    kept = trace[trace[:, 0] > skip]
    if not len(kept) or np.isnan(kept[:, 1]).any():
        raise RuntimeError("the steady case's trace is empty")
    return (float(np.ptp(kept[:, 3])), float(np.ptp(kept[:, 4])), float(np.ptp(kept[:, 1])))


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def ber_jitter(figures):
    """The Gaussian spread that the error-rate estimate puts on every sampling moment, in
    seconds: the clock's random jitter, the pad noise through the slower pad slope, the
    samplers' aperture, and their root sum of squares."""
    slope = min(figures.pad_slew_rise, -figures.pad_slew_fall)
    noise = PAD_NOISE / slope
    sigma = math.sqrt(CLOCK_JITTER ** 2 + noise ** 2 + figures.aperture ** 2)
    return {"rj": CLOCK_JITTER, "noise": noise, "aperture": figures.aperture, "sigma": sigma}


def error_rate(moments, crossings, offsets, sigma):
    """Error rate per bit at each offset of the sampling moments: a bit is wrong when either
    crossing beside its moment wanders past it, a Gaussian tail Q(gap / sigma) each, and the
    rate is the mean over the bits. A moment on the wrong side of a crossing counts at least 0.5."""
    rate = np.zeros(len(offsets))
    for position, offset in enumerate(offsets):
        moment = moments + offset
        found = np.searchsorted(crossings, moment) - 1
        inside = (found >= 0) & (found + 1 < len(crossings))
        before = moment[inside] - crossings[found[inside]]
        after = crossings[found[inside] + 1] - moment[inside]
        wrong = [q_function(early / sigma) + q_function(late / sigma)
                 for early, late in zip(before, after)]
        rate[position] = float(np.mean(wrong)) if wrong else 1.0
        if np.any(before < 0) or np.any(after < 0):
            rate[position] = max(rate[position], 0.5)
    return rate


def bathtub(figures, codes, seed=1, points=401):
    """Error rate against the sampling point's offset from where the codes put it, from the
    crossings of a PRBS7 burst at the samplers and Gaussian jitter: the clock's, the pad noise
    through the pad slope and the samplers' aperture. Returns (offsets, rate, sigma)."""
    link = Link(figures, seed)
    link.jitter = False
    bits = prbs.prbs7(127 * 8)
    link.sample(bits, codes)
    dq, moments = link.last["dq"], link.last["moments"]["d"]
    sigma = ber_jitter(figures)["sigma"]
    offsets = np.linspace(-UI, UI, points)
    if np.any(link.last["lost"]):
        return offsets, np.full(points, 0.5), sigma
    index = np.nonzero(~np.isnan(dq))[0]
    crossings = dq[index]
    return offsets, error_rate(moments[40:-40], crossings, offsets, sigma), sigma


def margin_at(offsets, rate, target=TARGET_BER):
    """Distance from offset 0 to the nearer offset where the rate rises past the target."""
    good = rate < target
    centre = int(np.argmin(np.abs(offsets)))
    if not good[centre]:
        return 0.0
    left = centre
    while left > 0 and good[left - 1]:
        left -= 1
    right = centre
    while right < len(good) - 1 and good[right + 1]:
        right += 1
    return float(min(-offsets[left], offsets[right]))
