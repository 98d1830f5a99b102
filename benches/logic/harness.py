"""The DRAM, the controller and the analog lane around the slice logic, under cocotb."""

import numpy as np
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

import schedule as sched
from outdrift import prbs
from outdrift.lanedeck import Codes

# STATUS BITS
TRAINED, LOCKED, CAL_FAIL, DRIFT_FLAG, MASTER_LIMIT, IDLE = (1 << bit for bit in range(6))

LINES_A_WORD = {"d": 1, "e": 1, "m": 4}
LEAD_WORDS = 8               # rd_en before the first strobe edge
TRAINING_BURST_WORDS = 128
GAP_WORDS = 12               # rd_en low between bursts
FIRST_EDGE_PS = 1000         # first preamble edge at the pad after its word-clock edge
STROBE_DELAY_PS = 2500       # pad to rclk rise when the link gives no figure of its own
CONTEXT_BITS = 12            # bits before a word that the link sees for its history
LOOKAHEAD_BITS = 12
MAX_RISES = 4096             # rise bytes the bench top holds


# register fields as (address, shift, width), from the datasheet's register map
REGISTERS = {
    "control": (0x0, 0, 16),
    "prbs_errors": (0x9, 0, 16),
    "per_ui": (0x4, 8, 8),
    "bit_offset": (0xB, 0, 5),
    "coarse_step": (0xB, 8, 8),
}
CONTROL_BITS = {"retrain": 0, "prbs_tx": 1, "prbs_check": 2, "data_override": 3,
                "edge_override": 4, "master_override": 5, "tap_override": 6, "track_hold": 7,
                "clear": 8}
OVERRIDE_DATA = 0x5
OVERRIDE_EDGE = 0x6


class HarnessError(RuntimeError):
    pass


def rtl_params(path=None):
    """The logic's localparams, `localparam int NAME = VALUE;` a line."""
    import re
    from outdrift import corners
    path = path or corners.ROOT / "rtl" / "dqslice_params.svh"
    table = {}
    for name, value in re.findall(r"^\s*localparam\s+int\s+(\w+)\s*=\s*([^;]+);", path.read_text(),
                                  re.M):
        value = value.strip().replace("_", "")
        sized = re.fullmatch(r"\d*'([hdb])([0-9a-fA-F]+)", value)
        if sized:
            table[name] = int(sized.group(2), {"h": 16, "d": 10, "b": 2}[sized.group(1)])
        else:
            table[name] = int(value)
    if not table:
        raise HarnessError(f"no localparam in {path}")
    return table


def read_int(handle, name):
    text = str(handle.value)
    if set(text) - {"0", "1"}:
        raise HarnessError(f"{name} is not a known value: {text}")
    return int(text, 2)


class Burst:
    """One burst's bits, its samples so far and what it sent."""

    def __init__(self, words, pattern, prefix=()):
        self.words = words
        self.pattern = pattern          # data words given by the case, or None for the tx stream
        self.prefix = list(prefix)      # words sent ahead of either
        self.flips = set()              # data bits sent inverted, counted from the first data bit
        self.data_words = []
        self.bits = list(np.zeros(sched.PREAMBLE_EDGES, np.int8))
        self.edges = sched.PREAMBLE_EDGES + sched.WORD_BITS * words + sched.POSTAMBLE_EDGES
        self.d = []
        self.e = []
        self.start_word = None
        self.received_from = None


class Bench:
    def __init__(self, dut, link, seed=1, deser_delay_ps=None, strobe_offset_ps=0.0):
        self.dut = dut
        self.link = link
        self.rng = np.random.default_rng(seed)
        self.deser = sched.Deser(self.rng)
        if deser_delay_ps is None:
            deser_delay_ps = float(self.rng.uniform(*sched.DESER_DELAY_PS))
        self.deser_delay_ps = int(round(deser_delay_ps))
        sched.output_times([0], self.deser_delay_ps)
        self.strobe_offset_ps = strobe_offset_ps
        self.word = 0
        self.tx_words = []            # every word seen on tx_d, in order
        self.tx_taken = 0
        self.tx_pattern = None        # words for tx_word; PRBS7 when None
        self.prbs = prbs.prbs7(127 * 32)
        self.trace = []
        self.received = []            # (word, rx_word) on every rx_valid
        self.faults = []              # logic rules broken, as text
        self.rd_en = 0
        self.strobe = False
        self.last_strobe_ps = None
        self.edge_slip = 0            # edge samples two bits off after a pulse lost in one section
        self.pg_rst_count = 0
        self.codes = Codes(0, 0, 0, 0, 0)
        self.lines = None
        self.codes_moved = None
        self.status = 0
        self.word_hooks = []
        self.detector_key = None
        self.readings = None
        self.rd_en_seen = 0
        self.environment_version = 0
        self.bursts = []

    # RESET AND CLOCKS

    def resume(self):
        """Restart the word task in a later cocotb test of the same simulation."""
        import cocotb
        cocotb.start_soon(self._words())

    async def start(self, reset_words=4):
        import cocotb
        # the rclk-domain flops reset on the falling edge of rst_n, since rclk is stopped
        self.dut.rst_n.value = 1
        await Timer(100, "ps")
        self.dut.rst_n.value = 0
        self.dut.rd_en.value = 0
        self.dut.mpd_live.value = 0
        for _ in range(reset_words):
            await RisingEdge(self.dut.clk_word)
        self.dut.rst_n.value = 1
        cocotb.start_soon(self._words())

    async def words(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_word)

    # EVERY WORD

    def read_codes(self):
        lines = tuple(read_int(getattr(self.dut, f"therm_{name}"), f"therm_{name}")
                      for name in "dem")
        fine = [sched.therm_count(value) for value in lines]
        sel_d = read_int(self.dut.sel_d, "sel_d")
        sel_e = read_int(self.dut.sel_e, "sel_e")
        return Codes(sel_d, fine[0], sel_e, fine[1], fine[2]), lines

    async def _words(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_word)
            self.word += 1
            moved = int(dut.codes_moved.value)
            if moved != self.codes_moved or self.lines is None:
                codes, lines = self.read_codes()
                self.codes_moved = moved
            else:
                codes, lines = self.codes, self.lines
            monitor = read_int(dut.monitor, "rx_valid, pg_rst, rd_en or status")
            self.status = monitor & 0xFF
            # what the logic saw on rd_en at the edge that launched the outputs read now
            seen = self.rd_en_seen
            self.rd_en_seen = monitor >> 8 & 1
            announced = seen or self.strobe
            if (codes.sel_d, codes.sel_e) != (self.codes.sel_d, self.codes.sel_e) and announced:
                self.faults.append(f"word {self.word}: tap change while a burst is announced")
            # codes leave their reset values before the first strobe edge ever runs
            powered_up = self.strobe or self.bursts
            for before, after, name in zip(self.lines or lines, lines, "dem"):
                if not powered_up:
                    break
                switched = bin(before ^ after).count("1")
                # the master steps one unit a clk250 cycle, so up to four lines a word
                if switched > LINES_A_WORD[name]:
                    self.faults.append(f"word {self.word}: fine code {name} switched {switched} "
                                       "lines in one word")
            if monitor >> 9 & 1:
                self.pg_rst_count += 1
                self.edge_slip = 0
                if announced:
                    self.faults.append(f"word {self.word}: pg_rst while a burst is announced")
            self.codes, self.lines = codes, lines
            if monitor >> 10 & 1:
                self.received.append((self.word, read_int(dut.rx_word, "rx_word")))
            self.tx_words.append(read_int(dut.tx_seen, "tx_seen"))
            self.trace.append((self.word, codes.sel_d, codes.fine_d, codes.sel_e, codes.fine_e,
                               codes.fine_m, self.status))
            for hook in self.word_hooks:
                hook(self)
            dut.tx_word.value = self.next_tx_word()
            if self.strobe:
                self.update_detectors(codes)

    def update_detectors(self, codes):
        """Both detectors' readings at every master code, at the present data code and
        environment."""
        key = (codes.sel_d, codes.fine_d, self.environment_version)
        if key == self.detector_key:
            return
        self.detector_key = key
        table = getattr(type(self.link), "master_table", None)
        readings = table(self.link, codes) if table else master_readings(self.link, codes)
        self.readings = readings
        self.dut.mpd_table_r.value, self.dut.mpd_table_f.value = (pack_table(row)
                                                                  for row in readings)

    def master_span(self, since):
        """Smallest and largest master code in the trace after word `since`."""
        codes = [row[5] for row in self.trace if row[0] > since]
        if not codes:
            raise HarnessError(f"no trace after word {since}")
        return min(codes), max(codes)

    def pg_rst_pulses(self):
        """(pulses, shortest high time, last high time in ps) of pg_rst seen by the bench top."""
        return (int(self.dut.pg_rst_pulses.value), int(self.dut.pg_rst_shortest.value),
                int(self.dut.pg_rst_last.value))

    def zone(self, codes=None):
        """(last early, first late) master codes above half a UI over the data code, from the
        detectors' present table; None before the strobe has run."""
        if self.readings is None:
            return None
        codes = codes or self.codes
        mpd_r, mpd_f = self.readings
        late = (mpd_r == 1) & (mpd_f == 0)
        early = (mpd_r == 0) & (mpd_f == 1)
        bottom = codes.fine_d + int(self.link.per_ui() // 2)
        above = [code for code in range(bottom, sched.FINE_UNITS + 1) if late[code]]
        if not above:
            return None
        first_late = above[0]
        below = [code for code in range(first_late) if early[code]]
        return (below[-1] if below else 0), first_late

    def set_environment(self, temp_c, vdd):
        self.link.environment(temp_c, vdd)
        self.environment_version += 1

    def next_tx_word(self):
        if self.tx_pattern is not None:
            return int(self.tx_pattern[self.word % len(self.tx_pattern)]) & 0xFFFFFFFF
        start = (self.word * 32) % len(self.prbs)
        return sched.pack(self.prbs[start:start + 32])

    # CONTROLLER

    async def idle(self, count):
        self.dut.rd_en.value = 0
        self.rd_en = 0
        await self.words(count)

    async def burst(self, words, pattern=None, lead=LEAD_WORDS, hook=None, prefix=(), flips=()):
        """Announce, send and close one burst; returns its record."""
        if words <= 0:
            raise HarnessError("a burst has at least one word")
        self.dut.rd_en.value = 1
        self.rd_en = 1
        await self.words(lead)
        record = Burst(words, pattern, prefix)
        record.flips = set(flips)
        while pattern is None and len(self.tx_words) - self.tx_taken < 4:
            await self.words(1)
        record.start_word = self.word
        record.received_from = len(self.received)
        await self._strobe(record, hook)
        # rd_en is held to the burst's end, the word after the last rclk fall
        await self.words(1)
        self.dut.rd_en.value = 0
        self.rd_en = 0
        self.bursts.append(record)
        return record

    # STROBE, RCLK AND DESER

    def strobe_delay_ps(self, codes):
        delay = getattr(self.link, "rclk_delay", None)
        base = delay(codes) / sched.PS if delay else STROBE_DELAY_PS
        return base + self.strobe_offset_ps

    def _pull_bits(self, record, upto):
        data_end = sched.PREAMBLE_EDGES + sched.WORD_BITS * record.words
        while len(record.bits) < min(upto, record.edges):
            if len(record.bits) >= data_end:
                record.bits.extend([0] * (record.edges - len(record.bits)))
                break
            index = len(record.data_words)
            if index < len(record.prefix):
                value = int(record.prefix[index])
            elif record.pattern is not None:
                index -= len(record.prefix)
                value = int(record.pattern[index % len(record.pattern)])
            else:
                if self.tx_taken >= len(self.tx_words):
                    raise HarnessError("the transmit stream ran dry inside a burst")
                value = self.tx_words[self.tx_taken]
                self.tx_taken += 1
            bits = sched.unpack(value, sched.WORD_BITS)
            base = sched.WORD_BITS * len(record.data_words)
            for flip in record.flips:
                if base <= flip < base + sched.WORD_BITS:
                    bits[flip - base] ^= 1
            record.data_words.append(value)
            record.bits.extend(bits)

    def _sample_upto(self, record, index, idle_before):
        while len(record.d) <= index:
            low = len(record.d)
            high = min(low + sched.WORD_BITS, record.edges)
            self._pull_bits(record, high + LOOKAHEAD_BITS + 2)
            start = max(0, low - CONTEXT_BITS)
            stop = min(record.edges, high + LOOKAHEAD_BITS + 2)
            bits = np.asarray(record.bits[start:stop], np.int8)
            d, e = self.link.sample(bits, self.codes, idle_before if start == 0 else 0.0)
            d, e = np.asarray(d, np.int8), np.asarray(e, np.int8)
            if len(d) != len(bits) or len(e) != len(bits):
                raise HarnessError("the link returned samples of the wrong length")
            slip = self.edge_slip
            e = np.concatenate([e[slip:], np.zeros(slip, np.int8)])
            record.d.extend(d[low - start:high - start])
            record.e.extend(e[low - start:high - start])

    async def _strobe(self, record, hook):
        dut = self.dut
        now = int(get_sim_time("ps"))
        idle_before = 1.0 if self.last_strobe_ps is None else (now - self.last_strobe_ps) * sched.PS
        self.strobe = True
        self.update_detectors(self.codes)
        dut.mpd_live.value = 1
        dut.deser_delay_ps.value = self.deser_delay_ps
        first = now + FIRST_EDGE_PS
        rises = sched.rclk_rises(record.edges, first, self.strobe_delay_ps(self.codes))
        if len(rises) > MAX_RISES:
            raise HarnessError(f"a burst of {len(rises)} rclk rises is longer than the bench top")
        filled = self.fill(record, rises, 0, now, idle_before, hook)
        dut.rclk_wait_ps.value = int(rises[0] - now)
        dut.rclk_rises.value = len(rises)
        dut.rclk_go.value = 1
        # bytes go in at least half a word before their rises
        while filled < len(rises):
            await RisingEdge(dut.clk_word)
            filled = self.fill(record, rises, filled, int(get_sim_time("ps")), idle_before, hook)
        await Timer(int(rises[-1] + sched.RCLK_PS // 2 - get_sim_time("ps") + 1), "ps")
        dut.rclk_go.value = 0
        self._sample_upto(record, record.edges - 1, idle_before)
        self.deser.end_burst(np.asarray(record.d), np.asarray(record.e))
        self.last_strobe_ps = get_sim_time("ps")
        self.strobe = False
        dut.mpd_live.value = 0

    def fill(self, record, rises, filled, now, idle_before, hook):
        """Load the bytes of every rise before now plus one and a half words."""
        horizon = now + sched.WORD_PS * 3 // 2
        while filled < len(rises) and rises[filled] < horizon:
            if rises[filled] <= now:
                raise HarnessError("an rclk rise came before its byte was loaded")
            needed = max(sched.delivered_edges(filled))
            if needed >= 0:
                self._sample_upto(record, needed, idle_before)
            rx_d, rx_e, toggle = self.deser.byte(filled, record.d, record.e)
            if hook:
                hook(self, filled)
            self.dut.rise_bytes[filled].value = toggle << 16 | rx_e << 8 | rx_d
            filled += 1
        return filled

    # REGISTERS

    async def write_reg(self, address, value):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value & 0xFFFF
        self.dut.reg_we.value = 1
        await self.words(1)
        self.dut.reg_we.value = 0
        await self.words(1)

    async def read_reg(self, address):
        self.dut.reg_addr.value = address
        self.dut.reg_we.value = 0
        await self.words(2)
        return read_int(self.dut.reg_rdata, "reg_rdata")

    async def field(self, name):
        address, shift, width = REGISTERS[name]
        return (await self.read_reg(address)) >> shift & ((1 << width) - 1)

    async def bit_offset(self):
        return await self.field("bit_offset")

    # RESULTS

    def compare(self, record, count=None):
        """Words received after a burst against those sent, by position: (errors, missing)."""
        got = [value for _, value in self.received[record.received_from:]]
        sent = record.data_words
        errors = sum(1 for a, b in zip(got, sent) if a != b)
        missing = max(0, len(sent) - len(got))
        return errors, missing

    def state(self):
        codes = self.codes
        return {"sel_d": codes.sel_d, "fine_d": codes.fine_d, "sel_e": codes.sel_e,
                "fine_e": codes.fine_e, "fine_m": codes.fine_m, "status": self.status,
                "words": self.word}

    async def train(self, max_words, burst_words=TRAINING_BURST_WORDS, gap=GAP_WORDS,
                    pattern=None, align=True):
        """Training bursts, the alignment word first, until trained or cal_fail; the word limit
        is the bench's own."""
        prefix = [rtl_params()["ALIGN_WORD"]] if align else []
        while self.word < max_words:
            if self.status & (TRAINED | CAL_FAIL):
                break
            await self.idle(gap)
            await self.burst(burst_words, pattern=pattern, prefix=prefix)
        return self.state()


# MASTER DETECTORS

def master_readings(link, codes):
    """(mpd_r, mpd_f) of model.link.Link.master at every master code 0 to 255 for the data code
    of `codes`, without random jitter, as two arrays of 0 and 1."""
    from model.link import nearest_after
    strobe, _ = link.strobe_crossings(8, 0.0)
    rise, fall = strobe[4], strobe[5]
    period = strobe[6] - strobe[4]
    data_rise = rise + link.line(codes.sel_d, codes.fine_d, 1)
    data_fall = fall + link.line(codes.sel_d, codes.fine_d, 0)
    master = np.arange(sched.FINE_UNITS + 1)
    master_rise = rise + link.codes_table[1][master] + link.taps[1][codes.sel_d]
    master_fall = fall + link.codes_table[0][master] + link.taps[0][codes.sel_d]
    offset_r = master_fall - nearest_after(data_rise, period, master_fall)
    offset_f = master_rise - nearest_after(data_fall, period, master_rise)
    return ((offset_r > link.figures.mpd_r_flip).astype(int),
            (offset_f < link.figures.mpd_f_flip).astype(int))


def pack_table(row):
    """A reading a master code as one integer, bit k for code k."""
    row = np.asarray(row)
    if row.shape != (sched.FINE_UNITS + 1,) or np.any((row != 0) & (row != 1)):
        raise HarnessError("a detector table holds 256 readings of 0 or 1")
    return sum(1 << code for code in np.nonzero(row)[0].tolist())


# JOB AND RESULT FILES

def load_job():
    import json
    import os
    path = os.environ.get("LOGIC_JOB")
    if not path:
        raise HarnessError("no LOGIC_JOB file")
    with open(path) as handle:
        return json.load(handle)


def write_result(job, result):
    import json
    with open(job["result"], "w") as handle:
        json.dump(result, handle)


def make_link(job, path_key="figures"):
    """model.link.Link on the job's figures, skew and environment."""
    from model.figures import load
    from model.link import Link
    link = Link(load(job[path_key]), job.get("seed", 1), skew=job.get("skew", 0.0))
    if job.get("environment"):
        link.environment(*job["environment"])
    return link
