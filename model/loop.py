"""The logic's Alexander votes, tracking loop and master loop, in the RTL's integer arithmetic."""

import re
from pathlib import Path

from outdrift.corners import ROOT

PARAMS = ROOT / "rtl" / "dqslice_params.svh"
LINE = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*([^;]+?)\s*;\s*(//.*)?$")
NEEDED = ("FINE_MAX", "TRACK_FRAC_BITS", "TRACK_KP", "TRACK_KI", "TRACK_INTEG_MAX",
          "TRACK_INTEG_SHIFT",
          "MASTER_BLANK_WORDS", "MASTER_LATENCY_CYCLES", "MASTER_AGREE_VOTES")


class ParamError(ValueError):
    pass


def number(text):
    """A SystemVerilog integer literal: decimal, or sized or unsized with a base."""
    text = text.replace("_", "").strip()
    match = re.fullmatch(r"(\d+)?'([sS]?)([hHdDbBoO])([0-9a-fA-F]+)", text)
    if match:
        base = {"h": 16, "d": 10, "b": 2, "o": 8}[match.group(3).lower()]
        return int(match.group(4), base)
    if re.fullmatch(r"-?\d+", text):
        return int(text)
    raise ParamError(f"no integer literal: {text}")


def read_params(path=PARAMS):
    """Every `localparam int NAME = VALUE;` of the params file; any other line that is not a
    comment or blank, a name given twice or a needed name missing is an error."""
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path} is missing")
    found = {}
    for count, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.strip().startswith("//"):
            continue
        match = LINE.match(line)
        if not match:
            raise ParamError(f"{path}:{count}: not a localparam line: {line.strip()}")
        name, value = match.group(1), match.group(2)
        if name in found:
            raise ParamError(f"{path}:{count}: {name} given twice")
        found[name] = number(value)
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise ParamError(f"{path}: no {', '.join(missing)}")
    return found


# ALEXANDER RULE

def alexander(d, e, previous=None):
    """Vote sum and transition count of one word. d[i] and d[i+1] with e[i] between them: e
    equal to the earlier bit means the samplers are early (+1, code up), to the later one late
    (-1). `previous` is the last (d, e) of the word before, or None when there is none."""
    stream_d = [previous[0] if previous else 0] + [int(bit) for bit in d]
    stream_e = [previous[1] if previous else 0] + [int(bit) for bit in e]
    vote = transitions = 0
    for index in range(len(d)):
        if stream_d[index] != stream_d[index + 1] and (index > 0 or previous is not None):
            transitions += 1
            vote += 1 if stream_e[index] == stream_d[index] else -1
    return vote, transitions


# TRACKING LOOP

class Tracker:
    """Second-order bang-bang loop: integ += ki * vote within its limit, then
    phase += kp * vote + integ / 2^TRACK_INTEG_SHIFT (an arithmetic shift); a whole unit of
    phase is one data code step."""

    def __init__(self, params, kp=None, ki=None):
        self.one = 1 << params["TRACK_FRAC_BITS"]
        self.kp = params["TRACK_KP"] if kp is None else kp
        self.ki = params["TRACK_KI"] if ki is None else ki
        self.limit = params["TRACK_INTEG_MAX"]
        self.shift = params["TRACK_INTEG_SHIFT"]
        self.integ = self.phase = 0

    def update(self, vote, transitions, block_up=False, block_down=False):
        """Step of the data code for one word: +1, -1 or 0; frozen on a word without
        transitions, cleared when the step it wants is blocked at the end of range."""
        if not transitions:
            return 0
        integ = max(-self.limit, min(self.limit, self.integ + self.ki * vote))
        phase = self.phase + self.kp * vote + (integ >> self.shift)
        step = 1 if phase >= self.one else -1 if phase <= -self.one else 0
        if (step > 0 and block_up) or (step < 0 and block_down):
            self.integ = self.phase = 0
            return 0
        phase -= step * self.one
        self.integ = integ
        self.phase = max(-(self.one - 1), min(self.one - 1, phase))
        return step


# MASTER LOOP

def master_vote(mpd_r, mpd_f):
    """mpd_r reads 0 and mpd_f reads 1 while the master is early; each votes with its sign."""
    return (1 if not mpd_r else -1) + (1 if mpd_f else -1)


def sign(value):
    return (value > 0) - (value < 0)


class MasterLoop:
    """The master code a clk250 cycle at a time. A vote reflects the code of
    MASTER_LATENCY_CYCLES cycles before, so a vote taken with no step in flight is settled. A
    settled vote steps the code; a second step may follow before the first has come back only
    while the last MASTER_AGREE_VOTES settled votes and the present vote share one sign. A
    settled vote of zero, or of the sign opposite to the settled vote before it, marks the zone
    between the flip points."""

    def __init__(self, params, code):
        self.latency = params["MASTER_LATENCY_CYCLES"]
        self.agree = params["MASTER_AGREE_VOTES"]
        self.fine_max = params["FINE_MAX"]
        self.code = int(code)
        self.flight = [0] * (self.latency - 1)
        self.settled = []
        self.zone = False

    def home(self, code):
        """Back to `code` with no vote history, as HOME leaves it for LOCK."""
        self.code = int(code)
        self.flight = [0] * (self.latency - 1)
        self.settled = []
        self.zone = False

    def cycle(self, vote, count, low=None, high=None):
        """One cycle: the band [low, high] around the data code first, then the vote when the
        cycle counts. Returns the step taken."""
        step = 0
        in_flight = sum(self.flight)
        direction = sign(vote)
        if low is not None and self.code < low:
            step = 1
        elif high is not None and self.code > high:
            step = -1
        elif count and in_flight == 0:
            if self.settled and (direction == 0 or direction == -self.settled[-1] != 0):
                self.zone = True
            elif not self.settled and direction == 0:
                self.zone = True
            self.settled = (self.settled + [direction])[-self.agree:]
            step = direction
        elif (count and in_flight == 1 and direction != 0 and len(self.settled) == self.agree
              and all(value == direction for value in self.settled)):
            step = direction
        if (self.code >= self.fine_max and step > 0) or (self.code <= 0 and step < 0):
            step = 0
        self.code += step
        self.flight = [int(step != 0)] + self.flight[:-1]
        return step


def offset_step(offset, data_code, master, counted, data_step):
    """The edge offset over the data code: a unit a counted word towards half of master minus
    data, held in a word when the data code moves its way."""
    goal = (master - data_code) // 2 if master > data_code else 0
    if not counted:
        return offset
    if offset < goal and data_step <= 0:
        return offset + 1
    if offset > goal and data_step >= 0:
        return offset - 1
    return offset
