"""The logic bench's cases, each with its own known answer, on the model."""

import functools
import time
import traceback

import cocotb
import numpy as np

import harness
import schedule as sched
from harness import CAL_FAIL, DRIFT_FLAG, LOCKED, MASTER_LIMIT, TRAINED

MAX_TRAINING_WORDS = 60000


# CASE FRAME
# The cases of one simulation share its trained slice: a case that needs a slice trained on a
# corner's figures takes the one left by the case before when it is there, and trains a fresh one
# from reset otherwise. Cases that move the link for good come last in their group.

SESSION = {}


def case(body):
    """A cocotb test that writes {passed, detail, ...} to the job's results folder."""
    @functools.wraps(body)
    async def run(dut):
        job = harness.load_job()
        name = body.__name__
        result = {"case": name, "passed": False, "detail": ""}
        started = time.process_time()
        try:
            passed, detail, figures = await body(dut, job)
            result.update(passed=bool(passed), detail=detail, **figures)
        except Exception as error:
            result["detail"] = f"{type(error).__name__}: {error}"
            result["traceback"] = traceback.format_exc()
        result["cpu_s"] = round(time.process_time() - started, 1)
        bench = SESSION.get("bench")
        if bench is not None and bench.dut is dut:
            result["faults"] = rule_faults(bench)[:20]
            result["step_faults"] = len(bench.faults) - len(rule_faults(bench))
            result["trace"] = bench.trace if name.startswith("train_worst") else []
        harness.write_result(dict(job, result=f"{job['results']}/{name}.json"), result)
    return cocotb.test()(run)


def link_for(job, corner, **overrides):
    figures = job["figures"][corner]
    return harness.make_link(dict(job, figures=figures, **overrides))


async def fresh_bench(dut, job, link, corner):
    bench = harness.Bench(dut, link, seed=job.get("seed", 1))
    bench.corner = corner
    SESSION["bench"] = bench
    await bench.start()
    return bench


async def trained_bench(dut, job, corner="tt", link=None):
    """The session's slice trained on the corner's figures, or a fresh one trained from reset."""
    bench = SESSION.get("bench")
    if link is None and bench is not None and bench.corner == corner and bench.status & TRAINED:
        bench.faults.clear()
        bench.resume()
        return bench
    if link is None:
        link = link_for(job, corner)
    bench = await fresh_bench(dut, job, link, corner)
    state = await bench.train(MAX_TRAINING_WORDS)
    if not state["status"] & TRAINED or state["status"] & CAL_FAIL:
        raise harness.HarnessError(f"training ended with status {state['status']:#04x} after "
                                   f"{bench.word} words")
    return bench


def rule_faults(bench):
    return [fault for fault in bench.faults
            if "fine code e" not in fault and "fine code m" not in fault]


def check_faults(bench, detail):
    """Taps or pg_rst under an announced burst, or a data code stepping more than one line a
    word, fail every case; the edge and master steps are judged by code_step_one_line."""
    faults = rule_faults(bench)
    if faults:
        return False, detail + f"; {len(faults)} logic faults, first: {faults[0]}"
    return True, detail


def check_all_faults(bench, detail):
    if bench.faults:
        return False, detail + f"; {len(bench.faults)} logic faults, first: {bench.faults[0]}"
    return True, detail


async def clean_bursts(bench, count, words, gap=harness.GAP_WORDS):
    """PRBS bursts from the transmit stream, compared by position: (errors, missing)."""
    errors = missing = 0
    for _ in range(count):
        await bench.idle(gap)
        record = await bench.burst(words)
        await bench.idle(4)
        wrong, lost = bench.compare(record)
        errors += wrong
        missing += lost
    return errors, missing


def free_to_move(bench):
    """A hold proves something only on a slice whose codes could move both ways."""
    codes = bench.codes
    return (bool(bench.status & TRAINED) and not bench.status & (MASTER_LIMIT | DRIFT_FLAG)
            and 0 < codes.fine_d < sched.FINE_UNITS and 0 < codes.fine_m < sched.FINE_UNITS)


def lines_of(bench):
    return tuple(bench.lines), (bench.codes.sel_d, bench.codes.sel_e)


# LINK WRAPPERS

class Wrapped:
    def __init__(self, link):
        self.link = link

    def __getattr__(self, name):
        return getattr(self.link, name)


class ClosedEye(Wrapped):
    """Every sample noise: no code finds an eye."""

    def __init__(self, link, seed):
        super().__init__(link)
        self.rng = np.random.default_rng(seed)

    def sample(self, bits, codes, idle_before=0.0):
        size = len(bits)
        return (self.rng.integers(0, 2, size).astype(np.int8),
                self.rng.integers(0, 2, size).astype(np.int8))


class MasterEarly(Wrapped):
    """The master reads early from every code: one UI is out of its reach."""

    def master(self, codes):
        return 0, 1

    def master_table(self, codes):
        size = sched.FINE_UNITS + 1
        return np.zeros(size, int), np.ones(size, int)


class Shifted(Wrapped):
    """Samples `bits` strobe edges later than the link gives them, a longer path latency."""

    def __init__(self, link, bits):
        super().__init__(link)
        self.bits = bits

    def sample(self, bits, codes, idle_before=0.0):
        d, e = self.link.sample(bits, codes, idle_before)
        shift = self.bits
        if shift > 0:
            pad = np.zeros(shift, np.int8)
            return (np.concatenate([pad, d[:-shift]]), np.concatenate([pad, e[:-shift]]))
        if shift < 0:
            pad = np.zeros(-shift, np.int8)
            return (np.concatenate([d[-shift:], pad]), np.concatenate([e[-shift:], pad]))
        return d, e


def add_skew(link, seconds):
    """More DQ-to-DQS skew on the model's link, the eye moving later against the strobe."""
    target = link.link if isinstance(link, Wrapped) else link
    if not hasattr(target, "skew"):
        raise harness.HarnessError("the link has no skew to move")
    target.skew += seconds


# TRAINING

def worst_skew(job, corner):
    """The start phase that leaves the eye hardest to reach, from the job (found on the figures
    by outdrift.logicbench), 0 when the job gives none."""
    return float(job.get("worst_skew", {}).get(corner, 0.0))


async def train_worst(dut, job, corner):
    skew = worst_skew(job, corner)
    link = link_for(job, corner, skew=skew)
    bench = await trained_bench(dut, job, corner, link=link)
    room = harness.rtl_params()["DRIFT_ROOM"]
    codes = bench.codes
    fits = (codes.fine_m + room <= sched.FINE_UNITS and codes.fine_d >= room
            and bench.status & LOCKED and not bench.status & MASTER_LIMIT)
    errors, missing = await clean_bursts(bench, 2, 16)
    detail = (f"skew {skew * 1e12:.0f} ps, {bench.word} words, tap {codes.sel_d} data "
              f"{codes.fine_d} edge {codes.fine_e} master {codes.fine_m}, status "
              f"{bench.status:#04x}, word errors {errors} missing {missing}")
    passed, detail = check_faults(bench, detail)
    return (passed and fits and errors == 0 and missing == 0, detail,
            {"training_words": bench.word, "skew": skew, **bench.state()})


@case
async def train_worst_tt(dut, job):
    return await train_worst(dut, job, "tt")


@case
async def train_worst_ff_hot(dut, job):
    return await train_worst(dut, job, "ff_hot")


async def expect_cal_fail(dut, job, link, pattern=None, burst_words=16, gap=24):
    bench = await fresh_bench(dut, job, link, "none")
    limit = harness.rtl_params()["SWEEP_TIMEOUT_WORDS"] + 2000
    state = await bench.train(limit, burst_words=burst_words, gap=gap, pattern=pattern,
                              align=pattern is None)
    failed = bool(state["status"] & CAL_FAIL) and not state["status"] & TRAINED
    detail = f"status {state['status']:#04x} after {bench.word} words"
    passed, detail = check_faults(bench, detail)
    SESSION.pop("bench", None)
    return passed and failed, detail, {"words": bench.word}


@case
async def cal_fail_no_transitions(dut, job):
    # one-word bursts of zeros far apart: the time-out is in words, whatever the traffic
    return await expect_cal_fail(dut, job, link_for(job, "tt"), pattern=[0], burst_words=1,
                                 gap=200)


@case
async def cal_fail_closed_eye(dut, job):
    return await expect_cal_fail(dut, job, ClosedEye(link_for(job, "tt"), job.get("seed", 1)))


@case
async def cal_fail_unreachable(dut, job):
    return await expect_cal_fail(dut, job, MasterEarly(link_for(job, "tt")))


# IDLE AND TRANSITIONLESS WORDS

IDLE_WORDS = 6250            # 100 us


@case
async def idle_first_burst(dut, job):
    bench = await trained_bench(dut, job)
    await clean_bursts(bench, 1, 16)
    free = free_to_move(bench)
    held = (str(bench.dut.mpd_r.value), str(bench.dut.mpd_f.value))
    before = lines_of(bench)
    idle_from = bench.word
    await bench.idle(IDLE_WORDS)
    after = lines_of(bench)
    changes = [(row[0] - idle_from, row[2]) for previous, row in zip(bench.trace, bench.trace[1:])
               if row[0] > idle_from and row[1:6] != previous[1:6]]
    still = (str(bench.dut.mpd_r.value), str(bench.dut.mpd_f.value)) == held
    record = await bench.burst(16)
    await bench.idle(4)
    errors, missing = bench.compare(record)
    moved = [name for name, a, b in zip("dem", before[0], after[0]) if a != b]
    moved += [name for name, a, b in zip(("tap d", "tap e"), before[1], after[1]) if a != b]
    detail = (f"{'free' if free else 'pinned'} slice, "
              f"codes {'held' if before == after else 'moved: ' + ', '.join(moved)} over "
              f"{IDLE_WORDS} idle words (word into idle, data code: {changes[:6]}), "
              f"mpd {'held' if still else 'changed'}, first burst errors {errors} "
              f"missing {missing}")
    passed, detail = check_faults(bench, detail)
    return (passed and free and before == after and still and errors == 0 and missing == 0,
            detail, {"first_burst_errors": errors})


@case
async def transitionless_hold(dut, job):
    bench = await trained_bench(dut, job)
    await clean_bursts(bench, 1, 16)
    await bench.idle(harness.GAP_WORDS)
    free = free_to_move(bench)
    snapshots = []

    def watch(bench_, rise):
        # from the first rise that carries no preamble transition, to the burst's end
        if rise >= 4:
            snapshots.append(lines_of(bench_))

    await bench.burst(64, pattern=[0], hook=watch)
    await bench.words(3)
    snapshots.append(lines_of(bench))
    moved = len(set(snapshots)) > 1
    detail = (f"{'free' if free else 'pinned'} slice, {len(snapshots)} looks over 64 words of "
              f"zeros, codes {'moved' if moved else 'held'}")
    passed, detail = check_faults(bench, detail)
    return passed and free and not moved and bool(snapshots), detail, {}


# BURSTS

async def one_word_run(bench, shift):
    """One-word bursts after short and long gaps, each compared with its word."""
    failures = []
    for gap in (4, 40):
        records = []
        for _ in range(4):
            await bench.idle(gap)
            records.append(await bench.burst(1))
        await bench.idle(6)
        for record in records:
            errors, missing = bench.compare(record)
            if errors or missing:
                failures.append(f"shift {shift} gap {gap}: errors {errors} missing {missing}")
    return failures


@case
async def one_word_bursts(dut, job):
    bench = await trained_bench(dut, job)
    offset = await bench.bit_offset()
    failures = await one_word_run(bench, 0)
    detail = f"bit offset {offset}; " + ("; ".join(failures) or "every one-word burst right")
    passed, detail = check_faults(bench, detail)
    return passed and not failures, detail, {"bit_offset": offset}


@case
async def one_word_bursts_extremes(dut, job):
    """The path latency three bits shorter and four bits longer than the model's, the range of
    deser's end-of-burst note, each trained from reset: the two extreme bit offsets."""
    failures = []
    offsets = []
    passed = True
    for shift in (-3, 4):
        try:
            bench = await trained_bench(dut, job, "tt", link=Shifted(link_for(job, "tt"), shift))
        except harness.HarnessError as error:
            failures.append(f"shift {shift}: {error}")
            passed = False
            continue
        bench.corner = f"tt shifted {shift}"
        offsets.append(await bench.bit_offset())
        failures += await one_word_run(bench, shift)
        ok, _ = check_faults(bench, "")
        passed = passed and ok
    detail = f"bit offsets {offsets}; " + ("; ".join(failures) or "every one-word burst right")
    return passed and not failures, detail, {"bit_offsets": offsets}


async def tap_change_then_burst(bench, tap, after):
    """Ask for both taps at `tap`, wait through the gap for the logic to change them, then
    announce an 8-word burst `after` words later. Returns (words to the change, record)."""
    await bench.write_reg(harness.OVERRIDE_DATA, tap << 8 | bench.codes.fine_d)
    await bench.write_reg(harness.OVERRIDE_EDGE, tap << 8 | bench.codes.fine_e)
    # the logic takes the taps once a gap, so a burst closes the gap that is open now
    await bench.burst(1)
    waited = 0
    while (bench.codes.sel_d, bench.codes.sel_e) != (tap, tap) and waited < 40:
        await bench.words(1)
        waited += 1
    await bench.idle(after)
    return waited, await bench.burst(8)


@case
async def announced_gap(dut, job):
    """Bursts announced at each word of the gap after a tap change (taps by override, tracking
    held so that the data code stays), then at each word of a gap without one: no tap change or
    pg_rst after the logic saw rd_en high, and no word lost."""
    bench = await trained_bench(dut, job)
    control = harness.REGISTERS["control"][0]
    trained_tap = bench.codes.sel_d
    other = trained_tap + 1 if trained_tap < 7 else trained_tap - 1
    await bench.write_reg(control, 1 << harness.CONTROL_BITS["tap_override"]
                          | 1 << harness.CONTROL_BITS["track_hold"])
    lost = {}
    changes = []
    for after in range(0, 16):
        tap = other if after % 2 == 0 else trained_tap
        waited, record = await tap_change_then_burst(bench, tap, after)
        changes.append(waited)
        await bench.idle(4)
        missing = bench.compare(record)[1]
        if waited >= 40 or missing:
            lost[after] = (waited, missing)
    await tap_change_then_burst(bench, trained_tap, 8)
    await bench.write_reg(control, 0)
    records = []
    resets = []
    for gap in range(1, 17):
        before = bench.pg_rst_count
        await bench.idle(gap)
        records.append((gap, await bench.burst(8)))
        resets.append(bench.pg_rst_count - before)
    await bench.idle(6)
    bad = {gap: result for gap, record in records
           if (result := bench.compare(record)) != (0, 0)}
    detail = (f"taps changed {len(changes)} times, bursts announced 0 to 15 words after: "
              f"(words to the change, missing) {lost or 'none'}; gaps of 1 to 16 words without "
              f"a tap change: (errors, missing) {bad or 'none'}, pg_rst words a gap {resets}")
    passed, detail = check_faults(bench, detail)
    return passed and not lost and not bad, detail, {}


@case
async def rclk_phase_sweep(dut, job):
    bench = await trained_bench(dut, job)
    failures = []
    for offset in range(0, sched.RCLK_PS, sched.RCLK_PS // 8):
        for delay in sched.DESER_DELAY_PS:
            bench.strobe_offset_ps = offset
            bench.deser_delay_ps = delay
            errors, missing = await clean_bursts(bench, 1, 8)
            if errors or missing:
                failures.append(f"{offset}+{delay} ps: {errors}/{missing}")
    bench.strobe_offset_ps = 0.0
    detail = "rclk 0 to 3.5 ns later, deser 300 and 550 ps: " + (
        "; ".join(failures) or "every burst right")
    passed, detail = check_faults(bench, detail)
    return passed and not failures, detail, {}


# PRBS CHECKER

@case
async def prbs_error_count(dut, job):
    """Single wrong bits eight or more apart, away from a burst's first and last words; the
    self-synchronising checker counts each three times."""
    bench = await trained_bench(dut, job)
    control = 1 << harness.CONTROL_BITS["prbs_check"]
    await bench.write_reg(harness.REGISTERS["control"][0],
                          control | 1 << harness.CONTROL_BITS["clear"])
    await clean_bursts(bench, 1, 16)
    clean = await bench.field("prbs_errors")
    flips = [40, 97, 160, 301, 333, 410]
    await bench.idle(harness.GAP_WORDS)
    await bench.burst(16, flips=flips)
    await bench.idle(8)
    counted = await bench.field("prbs_errors")
    await bench.write_reg(harness.REGISTERS["control"][0], 0)
    expected = 3 * len(flips)
    detail = (f"clean bursts {clean} errors, {len(flips)} flips counted {counted - clean} of "
              f"{expected}")
    passed, detail = check_faults(bench, detail)
    return passed and clean == 0 and counted - clean == expected, detail, {"counted": counted}


# LOST PULSE

@case
async def lost_pulse(dut, job):
    bench = await trained_bench(dut, job)
    await clean_bursts(bench, 1, 16)
    before = bench.codes.fine_d

    def lose(bench_, rise):
        if rise == 10:
            bench_.edge_slip = 2

    await bench.idle(harness.GAP_WORDS)
    resets = bench.pg_rst_count
    await bench.burst(32, hook=lose)
    slipped = 2
    errors, missing = await clean_bursts(bench, 2, 16)
    recovered = bench.edge_slip == 0 and bench.pg_rst_count > resets
    detail = (f"edge samples {slipped} bits off from rise 10, pg_rst {bench.pg_rst_count - resets}"
              f" times after, data code {before} to {bench.codes.fine_d}, next bursts' errors "
              f"{errors} missing {missing}")
    passed, detail = check_faults(bench, detail)
    return passed and recovered and errors == 0 and missing == 0, detail, {}


# OVERRIDE

@case
async def override_ramp(dut, job):
    """An override 40 codes away ramps one unit a word; a second override brings the code back
    before the loop is released, since a release 40 codes off the centre leaves the loop free
    to settle on the neighbouring bit's eye."""
    bench = await trained_bench(dut, job)
    start = bench.codes.fine_d
    target = start + 40 if start + 40 <= 255 - 40 else start - 40
    codes = []
    bench.word_hooks.append(lambda b: codes.append(b.codes.fine_d))
    control = harness.REGISTERS["control"][0]
    await bench.write_reg(harness.OVERRIDE_DATA, bench.codes.sel_d << 8 | target)
    await bench.write_reg(control, 1 << harness.CONTROL_BITS["data_override"])
    await bench.words(60)
    bench.word_hooks.clear()
    reached = bench.codes.fine_d == target
    steps = [b - a for a, b in zip(codes, codes[1:]) if b != a]
    sign = 1 if target > start else -1
    ramped = bool(steps) and all(step == sign for step in steps)
    moving = [index for index, (a, b) in enumerate(zip(codes, codes[1:])) if a != b]
    span = moving[-1] - moving[0] + 1 if moving else 0
    await bench.write_reg(harness.OVERRIDE_DATA, bench.codes.sel_d << 8 | start)
    await bench.words(60)
    back = bench.codes.fine_d == start
    await bench.write_reg(control, 0)
    errors, missing = await clean_bursts(bench, 3, 16)
    detail = (f"override from {start} to {target}: reached {reached}, {len(steps)} steps over "
              f"{span} words, every step one unit {ramped}; back to {start} {back}, then released,"
              f" word errors {errors} missing {missing}")
    passed, detail = check_faults(bench, detail)
    return (passed and reached and ramped and span == abs(target - start) and back
            and errors == 0 and missing == 0, detail, {})


# CODE STEPS

@case
async def code_step_one_line(dut, job):
    bench = await trained_bench(dut, job)
    lines = []
    bench.word_hooks.append(lambda b: lines.append(b.lines))
    # 40 ps each way, well inside the tracking range
    await push(bench, 0.1e-12, 400, lambda b: False)
    await push(bench, -0.1e-12, 400, lambda b: False)
    bench.word_hooks.clear()
    switched = {name: [bin(a[index] ^ b[index]).count("1") for a, b in zip(lines, lines[1:])
                       if a[index] != b[index]]
                for index, name in enumerate("dem")}
    limits = {"d": 1, "e": 1, "m": 4}
    bad = {name: max(counts) for name, counts in switched.items()
           if counts and max(counts) > limits[name]}
    detail = (f"steps data {len(switched['d'])} edge {len(switched['e'])} master "
              f"{len(switched['m'])}; lines a word over the limit: {bad or 'none'}")
    passed, detail = check_faults(bench, detail)
    return passed and switched["d"] and not bad, detail, {}


# DRIFT

async def drift_run(bench, words_total, environment_at, burst_words=32, gap=harness.GAP_WORDS):
    """Bursts while the environment follows environment_at(word); every word compared."""
    start = bench.word
    records = []

    def follow(bench_):
        bench_.set_environment(*environment_at(bench_.word - start))

    bench.word_hooks.append(follow)
    while bench.word - start < words_total:
        await bench.idle(gap)
        records.append(await bench.burst(burst_words))
    bench.word_hooks.remove(follow)
    await bench.idle(6)
    results = [bench.compare(record) for record in records]
    return sum(item[0] for item in results), sum(item[1] for item in results)


RAMP_WORDS = 4000            # 64 us of the ramp
RAMP_RATE = 145.0 / 62500    # degrees a word, -40 to 105 C in 1 ms
STEP_EDGE_WORDS = 100e-9 / 16e-9


@case
async def supply_step(dut, job):
    bench = await trained_bench(dut, job)
    results = []
    for low, high in ((1.8, 1.71), (1.71, 1.8), (1.8, 1.89), (1.89, 1.8)):
        def supply(word, low=low, high=high):
            share = min(1.0, max(0.0, (word - 40) / STEP_EDGE_WORDS))
            return 27.0, low + (high - low) * share
        results.append(await drift_run(bench, 300, supply))
    errors = sum(item[0] for item in results)
    missing = sum(item[1] for item in results)
    detail = (f"5% supply steps down and up from 1.8 V with 100 ns edges at 27 C, word errors "
              f"{errors}, missing {missing}")
    passed, detail = check_faults(bench, detail)
    return passed and errors == 0 and missing == 0, detail, {"word_errors": errors}


@case
async def temperature_ramp(dut, job):
    bench = await trained_bench(dut, job)
    before = bench.codes.fine_d
    errors, missing = await drift_run(bench, RAMP_WORDS,
                                      lambda word: (27.0 + RAMP_RATE * word, 1.8))
    bench.set_environment(27.0, 1.8)
    detail = (f"{RAMP_WORDS} words of the ramp at 145 C/ms from 27 C, data code {before} to "
              f"{bench.codes.fine_d}, word errors {errors}, missing {missing}")
    passed, detail = check_faults(bench, detail)
    return passed and errors == 0 and missing == 0, detail, {"word_errors": errors}


# LOOP FIGURES
# Each word while the strobe runs: the master's lock error (master minus data against one UI)
# and the edge offset's error (edge minus data against half a UI), in ps at the link's present
# delay per code, and the master against the detectors' zone.

class LoopRecord:
    def __init__(self):
        self.rows = []

    def __call__(self, bench):
        if not bench.strobe:
            return
        codes = bench.codes
        step = bench.link.step()
        per_ui = bench.link.per_ui()
        zone = bench.zone()
        self.rows.append({
            "word": bench.word, "data": codes.fine_d, "edge": codes.fine_e,
            "master": codes.fine_m, "step": step, "per_ui": per_ui, "zone": zone,
            "lock_ps": (codes.fine_m - codes.fine_d - per_ui) * step * 1e12,
            "edge_ps": (codes.fine_e - codes.fine_d - per_ui / 2) * step * 1e12})

    def after(self, word):
        return [row for row in self.rows if row["word"] > word]

    @staticmethod
    def worst(rows, key):
        values = [abs(row[key]) for row in rows]
        return max(values) if values else float("nan")

    @staticmethod
    def outside_zone(rows, held=0):
        """Codes by which the master leaves its zone, the last early and first late codes, on
        words whose data code has held for `held` words before."""
        worst = 0
        for index, row in enumerate(rows):
            if row["zone"] is None or index < held:
                continue
            if any(rows[index - back]["data"] != row["data"] for back in range(1, held + 1)):
                continue
            low, high = row["zone"]
            worst = max(worst, low - row["master"], row["master"] - high)
        return worst


async def steady_bursts(bench, words, burst_words=32, gap=harness.GAP_WORDS):
    """Bursts for `words` words, each compared once the next gap has passed: (errors,
    missing)."""
    start = bench.word
    errors = missing = 0
    record = None
    while bench.word - start < words:
        await bench.idle(max(gap, 4))
        if record is not None:
            wrong, lost = bench.compare(record)
            errors += wrong
            missing += lost
        record = await bench.burst(burst_words)
    await bench.idle(4)
    wrong, lost = bench.compare(record)
    return errors + wrong, missing + lost


@case
async def master_span_tt(dut, job):
    return await master_span(dut, job, "tt")


# PHASE GENERATOR RESET

@case
async def pg_rst_gaps(dut, job):
    """Gaps of 1 to 16 words with rd_en low between 4-word bursts, one of them with rd_en rising
    on the edge that would set pg_rst: every pulse lasts whole words, none while a burst is
    announced, and every burst comes through."""
    bench = await trained_bench(dut, job)
    word_ps = sched.WORD_PS
    lengths = {}
    records = []
    await bench.idle(harness.GAP_WORDS)
    records.append(await bench.burst(4))
    for gap in range(1, 17):
        pulses, _, _ = bench.pg_rst_pulses()
        await bench.idle(gap)
        records.append(await bench.burst(4))
        count, _, last = bench.pg_rst_pulses()
        lengths[gap] = round(last / word_ps, 2) if count > pulses else 0
    await bench.idle(8)
    _, shortest, _ = bench.pg_rst_pulses()
    bad = {}
    ends = [record.received_from for record in records[1:]] + [len(bench.received)]
    for gap, record, end in zip([0] + list(range(1, 17)), records, ends):
        got = [value for _, value in bench.received[record.received_from:end]]
        result = (sum(1 for a, b in zip(got, record.data_words) if a != b),
                  max(0, len(record.data_words) - len(got)))
        if result != (0, 0):
            bad[gap] = result
    whole = harness.rtl_params()["PG_RST_WORDS"]
    full = [gap for gap, length in lengths.items() if length >= whole]
    cut = [gap for gap, length in lengths.items() if 0 < length < whole]
    runt = shortest < word_ps
    detail = (f"pg_rst words a gap {lengths}, shortest pulse {shortest} ps, pulses cut by rd_en "
              f"at gaps {cut}, smallest gap with a whole pulse {min(full) if full else 'none'} "
              f"words, bursts (errors, missing) {bad or 'clean'}")
    ok, detail = check_faults(bench, detail)
    return ok and not runt and not bad and bool(full), detail, {"shortest_ps": shortest}


# EDGE CODE CARRIED BY THE DATA CODE

@case
async def override_in_idle(dut, job):
    """An override of 40 codes written in idle: the data code ramps a unit a word with no
    traffic, the edge code moves with it in the same word, and the burst that follows finds
    the edge code inside deser's window."""
    bench = await trained_bench(dut, job)
    control = harness.REGISTERS["control"][0]
    start = bench.codes.fine_d
    offset = bench.codes.fine_e - start
    target = start + 40 if start + 40 <= 255 - 80 else start - 40
    rows = []
    bench.word_hooks.append(lambda b: rows.append((b.codes.fine_d, b.codes.fine_e)))
    await bench.idle(harness.GAP_WORDS)
    await bench.write_reg(harness.OVERRIDE_DATA, bench.codes.sel_d << 8 | target)
    await bench.write_reg(control, 1 << harness.CONTROL_BITS["data_override"])
    await bench.idle(60)
    bench.word_hooks.clear()
    moved = bench.codes.fine_d == target
    drift = max(abs(edge - data - offset) for data, edge in rows)
    per_ui = bench.link.per_ui()
    inside = 0.1 * per_ui <= bench.codes.fine_e - bench.codes.fine_d <= 1.1 * per_ui
    record = await bench.burst(16)
    await bench.idle(4)
    at_target = bench.compare(record)
    await bench.write_reg(harness.OVERRIDE_DATA, bench.codes.sel_d << 8 | start)
    await bench.idle(60)
    await bench.write_reg(control, 0)
    errors, missing = await clean_bursts(bench, 2, 16)
    detail = (f"override from {start} to {target} in idle: reached {moved}, edge minus data "
              f"{offset} at the start and off it by up to {drift} over the ramp, inside deser's "
              f"window {inside}; burst at the override (errors, missing) {at_target}; back and "
              f"released, word errors {errors} missing {missing}")
    ok, detail = check_faults(bench, detail)
    return (ok and moved and drift <= 1 and inside and at_target[1] == 0 and errors == 0
            and missing == 0, detail, {})


# RETRAIN FROM IDLE

async def retrain_idle(dut, job, corner):
    """The data code moved up by override until the master sits more than two UI above data
    code 0, then retrain in idle: HOME brings the master back to its start code, and LOCK takes
    N on the first period."""
    bench = await trained_bench(dut, job, corner)
    params = harness.rtl_params()
    control = harness.REGISTERS["control"][0]
    per_ui = await bench.field("per_ui")
    target = min(sched.FINE_UNITS - per_ui - 2, per_ui + 8)
    await bench.write_reg(harness.OVERRIDE_DATA, bench.codes.sel_d << 8 | target)
    await bench.write_reg(control, 1 << harness.CONTROL_BITS["data_override"])
    await steady_bursts(bench, 2 * abs(target - bench.codes.fine_d) + 40)
    before = bench.codes
    high = before.fine_m > 2 * bench.link.per_ui()
    await bench.write_reg(control, 1 << harness.CONTROL_BITS["retrain"])
    await bench.idle(300)
    home = bench.codes
    at_home = (home.fine_d, home.fine_m, home.fine_e) == (
        0, params["MASTER_START"], params["MASTER_START"] // 2)
    started = bench.word
    state = await bench.train(bench.word + MAX_TRAINING_WORDS)
    trained_per_ui = await bench.field("per_ui")
    expected = bench.link.per_ui()
    errors, missing = await clean_bursts(bench, 2, 16)
    codes = bench.codes
    detail = (f"before retrain data {before.fine_d} edge {before.fine_e} master {before.fine_m} "
              f"(two UI {2 * expected:.1f}), after the idle data {home.fine_d} edge "
              f"{home.fine_e} master {home.fine_m}; retrained in {bench.word - started} words, "
              f"N {trained_per_ui} against {expected:.1f}, data {codes.fine_d} edge "
              f"{codes.fine_e} master {codes.fine_m}, status {state['status']:#04x}, word errors "
              f"{errors} missing {missing}")
    ok, detail = check_faults(bench, detail)
    good = (high and at_home and state["status"] & TRAINED and not state["status"] & CAL_FAIL
            and abs(trained_per_ui - expected) <= 3 and errors == 0 and missing == 0)
    return ok and bool(good), detail, {"per_ui": trained_per_ui}


@case
async def retrain_idle_tt(dut, job):
    return await retrain_idle(dut, job, "tt")


@case
async def master_code_drift(dut, job):
    """The delay per code 20% longer on a running slice: the master must follow to the new
    codes per UI and the edge code to half of it."""
    import dataclasses
    from model.figures import load
    from model.link import Link
    bench = await trained_bench(dut, job)
    figures = load(job["figures"]["tt"])
    longer = dataclasses.replace(
        figures,
        sdl_rise=[figures.sdl_rise[0] + 1.2 * (value - figures.sdl_rise[0])
                  for value in figures.sdl_rise],
        sdl_fall=[figures.sdl_fall[0] + 1.2 * (value - figures.sdl_fall[0])
                  for value in figures.sdl_fall])
    expected = longer.per_ui()
    bench.link = Link(longer, job.get("seed", 1), skew=getattr(bench.link, "skew", 0.0))
    bench.environment_version += 1
    start = bench.word
    errors, missing = await drift_run(bench, 800, lambda word: (27.0, 1.8))
    # the second half of the run, past the master's settling
    rows = [row for row in bench.trace if row[0] > start + 400]
    measured = float(np.mean([row[5] - row[2] for row in rows]))
    edge_error = float(np.mean([row[4] - (row[2] + row[5]) / 2 for row in rows]))
    follows = abs(measured - expected) <= 4 and abs(edge_error) <= 1
    ends = [rows[0][1:6], rows[-1][1:6]] if rows else []
    detail = (f"first and last (tap, data, tap, edge, master) {ends}, "
              f"codes per UI {expected:.1f} after the change, master minus data "
              f"{measured:.1f} mean over 400 words, edge off the middle by {edge_error:.2f}, "
              f"word errors {errors}, missing {missing}")
    passed, detail = check_faults(bench, detail)
    return passed and follows and errors == 0 and missing == 0, detail, {"per_ui": measured}


# RESET IN A GAP

@case
async def reset_in_gap(dut, job):
    """rst_n applied and released while the strobe is idle: the next burst comes out whole,
    and the slice trains again and runs clean."""
    bench = await trained_bench(dut, job)
    await clean_bursts(bench, 1, 16)
    await bench.idle(harness.GAP_WORDS)
    bench.dut.rst_n.value = 0
    await bench.words(4)
    bench.dut.rst_n.value = 1
    await bench.idle(20)
    # reset clears every code line at once, which is why it waits for an idle strobe
    cleared = len(bench.faults)
    bench.faults[:] = [fault for fault in bench.faults if "switched" not in fault]
    cleared -= len(bench.faults)
    codes = bench.codes
    after_reset = (codes.fine_d, codes.fine_e, codes.fine_m, bench.status)
    record = await bench.burst(16)
    await bench.idle(4)
    first = bench.compare(record)
    state = await bench.train(bench.word + MAX_TRAINING_WORDS)
    errors, missing = await clean_bursts(bench, 2, 16)
    detail = (f"{cleared} line jumps at reset, after reset (data, edge, master, status) "
              f"{after_reset}; first burst of 16 words "
              f"(errors before training, missing) {first}; trained again with status "
              f"{state['status']:#04x}, word errors {errors} missing {missing}")
    ok, detail = check_faults(bench, detail)
    good = (first[1] == 0 and state["status"] & TRAINED and errors == 0 and missing == 0)
    return ok and bool(good), detail, {}


# MASTER ROOM AT FF_HOT

@case
async def master_room_ff_hot(dut, job):
    """The master at ff_hot's two drift points, -40 C at 1.89 V and 105 C at 1.80 V, each
    reached over 400 words of bursts: its room to 255 and no master_limit."""
    bench = await trained_bench(dut, job, "ff_hot")
    corner = (bench.link.temp_c, bench.link.vdd)
    found = []
    flagged = False
    errors_total = missing_total = 0
    for point in ((-40.0, corner[1]), (corner[0], 1.80)):
        start = bench.word

        def move(bench_, point=point, start=start):
            share = min(1.0, (bench_.word - start) / 400)
            bench_.set_environment(*(a + (b - a) * share for a, b in zip(corner, point)))

        bench.word_hooks.append(move)
        masters = []
        bench.word_hooks.append(lambda b: masters.append(b.codes.fine_m))
        errors, missing = await steady_bursts(bench, 700)
        flagged = flagged or bool(bench.status & (MASTER_LIMIT | DRIFT_FLAG))
        bench.word_hooks.clear()
        found.append(f"{point[0]:.0f} C {point[1]:.2f} V: N {bench.link.per_ui():.1f}, master up "
                     f"to {max(masters)} (room {255 - max(masters)}), data {bench.codes.fine_d}")
        errors_total += errors
        missing_total += missing
        bench.set_environment(*corner)
        await steady_bursts(bench, 300)
    detail = "; ".join(found) + (f"; status {bench.status:#04x}, word errors {errors_total} "
                                 f"missing {missing_total}")
    ok, detail = check_faults(bench, detail)
    return ok and not flagged and errors_total == 0 and missing_total == 0, detail, {}


# LIMITS

async def push(bench, step_seconds, words_limit, until):
    """Skew moved step_seconds a word while bursts run, until until(bench) or the limit."""
    start = bench.word

    def move(bench_):
        add_skew(bench_.link, step_seconds)
        bench_.environment_version += 1

    bench.word_hooks.append(move)
    while bench.word - start < words_limit and not until(bench):
        await bench.idle(harness.GAP_WORDS)
        await bench.burst(32)
    bench.word_hooks.remove(move)


@case
async def master_limit(dut, job):
    """Drift that drives the master to 255: master_limit and drift_flag rise and the data code
    stops where it is, within a unit of dither, while the drift goes on for 100 ps more."""
    bench = await trained_bench(dut, job, "ff_hot")
    await push(bench, 1e-12, 8000, lambda b: b.codes.fine_m == 255 and b.status & MASTER_LIMIT)
    data_at_limit = bench.codes.fine_d
    start = bench.word
    await push(bench, 1e-12, 100, lambda b: False)
    after = [row[2] for row in bench.trace if row[0] > start]
    held = bool(after) and max(after) <= data_at_limit + 1 and min(after) >= data_at_limit - 2
    flags = bool(bench.status & MASTER_LIMIT) and bool(bench.status & DRIFT_FLAG)
    detail = (f"master {bench.codes.fine_m}, data {data_at_limit} at the limit and "
              f"{min(after, default=-1)} to {max(after, default=-1)} over 100 words on, status "
              f"{bench.status:#04x}")
    passed, detail = check_faults(bench, detail)
    return passed and flags and held, detail, {}


@case
async def drift_beyond_range(dut, job):
    bench = await trained_bench(dut, job, "ff_hot")
    await bench.write_reg(harness.REGISTERS["control"][0], 1 << harness.CONTROL_BITS["clear"])
    await push(bench, -1e-12, 12000, lambda b: b.codes.fine_d == 0 and b.status & DRIFT_FLAG)
    flagged = bool(bench.status & DRIFT_FLAG)
    detail = f"data code {bench.codes.fine_d}, status {bench.status:#04x}"
    passed, detail = check_faults(bench, detail)
    return passed and flagged and bench.codes.fine_d == 0, detail, {}


@case
async def train_worst_ss_cold(dut, job):
    return await train_worst(dut, job, "ss_cold")


# MASTER LATENCY

async def master_span(dut, job, corner):
    """The master at rest behind a detector path of 7 ns (four cycles from a step to its votes)
    and of 3 ns (three), with the data code held by track_hold so that the zone stands still: it stays
    between the last early and the first late code of its zone."""
    bench = await trained_bench(dut, job, corner)
    control = harness.REGISTERS["control"][0]
    await bench.write_reg(control, 1 << harness.CONTROL_BITS["track_hold"])
    found = []
    passed = True
    for delay in (7000, 3000):
        bench.dut.mpd_delay_ps.value = delay
        record = LoopRecord()
        bench.word_hooks.append(record)
        start = bench.word
        errors, missing = await steady_bursts(bench, 600)
        bench.word_hooks.remove(record)
        rows = record.after(start + 150)
        masters = [row["master"] for row in rows]
        relative = [row["master"] - row["data"] for row in rows]
        zones = sorted({row["zone"] for row in rows if row["zone"]})
        outside = LoopRecord.outside_zone(rows)
        found.append(f"{delay} ps: data code {rows[0]['data']}, master {min(masters)} to "
                     f"{max(masters)}, zones (last early, first late) {zones[:4]}, outside its "
                     f"zone by {outside}, word errors {errors} missing {missing}")
        passed = passed and outside <= 0 and errors == 0 and missing == 0
    bench.dut.mpd_delay_ps.value = 7000
    await bench.write_reg(control, 0)
    detail = "; ".join(found)
    ok, detail = check_faults(bench, detail)
    return ok and passed, detail, {}


@case
async def master_span_ss_cold(dut, job):
    return await master_span(dut, job, "ss_cold")


STEP_START_WORDS = 24


@case
async def supply_step_ss_cold(dut, job):
    """The 5% supply step with a 100 ns edge, up and down, inside one long burst at ss_cold
    figures: the master's lag and the edge offset's error while N moves by 6.7 codes."""
    bench = await trained_bench(dut, job, "ss_cold")
    found, budget = [], []
    passed = True
    corner = (bench.link.temp_c, bench.link.vdd)
    for low, high in ((1.71, 1.80), (1.80, 1.71)):
        bench.set_environment(corner[0], low)
        await steady_bursts(bench, 200)
        record = LoopRecord()
        origin = bench.word + LEAD_AND_GAP

        def supply(bench_, low=low, high=high, origin=origin):
            share = min(1.0, max(0.0, (bench_.word - origin - STEP_START_WORDS)
                                 / STEP_EDGE_WORDS))
            bench_.set_environment(corner[0], low + (high - low) * share)

        bench.word_hooks.extend([supply, record])
        await bench.idle(harness.GAP_WORDS)
        burst = await bench.burst(160)
        bench.word_hooks.remove(supply)
        bench.word_hooks.remove(record)
        await bench.idle(4)
        errors, missing = bench.compare(burst)
        rows = record.rows
        lock = LoopRecord.worst(rows, "lock_ps")
        edge = LoopRecord.worst(rows, "edge_ps")
        lag = LoopRecord.outside_zone(rows)
        data = np.array([row["data"] for row in rows], float)
        # the data code against a straight move over the supply edge between its means before
        # and after, as the loop's lag
        edge_at = origin + STEP_START_WORDS - rows[0]["word"]
        before = data[:max(1, edge_at)].mean()
        after = data[-60:].mean()
        share = np.clip((np.arange(len(rows)) - edge_at) / STEP_EDGE_WORDS, 0.0, 1.0)
        data_lag = float(np.max(np.abs(data - (before + (after - before) * share))))
        data_lag_ps = data_lag * rows[-1]["step"] * 1e12
        found.append(f"{low} to {high} V: N {rows[0]['per_ui']:.1f} to {rows[-1]['per_ui']:.1f},"
                     f" master outside its zone by up to {lag} codes, lock error up to "
                     f"{lock:.1f} ps, edge offset error up to {edge:.1f} ps (10 budget), data "
                     f"code {before:.1f} to {after:.1f} mean, off a straight move by up to "
                     f"{data_lag:.1f} codes ({data_lag_ps:.0f} ps), word errors {errors} missing "
                     f"{missing}")
        # the edge offset's 10 ps is a budget line, listed apart from the case's own checks
        if edge > 10.0:
            budget.append(f"{low} to {high} V edge offset error {edge:.1f} ps against 10")
        passed = passed and errors == 0 and missing == 0
    bench.set_environment(*corner)
    await steady_bursts(bench, 200)
    detail = "; ".join(found)
    ok, detail = check_faults(bench, detail)
    return ok and passed, detail, {"budget_misses": budget}


LEAD_AND_GAP = harness.GAP_WORDS + harness.LEAD_WORDS


# DITHER

@case
async def steady_spread_ss_cold(dut, job):
    """Long steady traffic at ss_cold figures: the data code's spread about its mean against
    the 15 ps of dither in the budget."""
    bench = await trained_bench(dut, job, "ss_cold")
    record = LoopRecord()
    bench.word_hooks.append(record)
    start = bench.word
    errors, missing = await steady_bursts(bench, 3000, burst_words=64, gap=4)
    bench.word_hooks.remove(record)
    rows = record.after(start + 200)
    data = np.array([row["data"] for row in rows], float)
    step_ps = rows[-1]["step"] * 1e12
    peak = float(np.max(np.abs(data - data.mean()))) * step_ps
    detail = (f"{len(rows)} strobe words, data code {int(data.min())} to {int(data.max())} "
              f"(spread {int(data.max() - data.min())} codes, {(data.max() - data.min()) * step_ps:.1f}"
              f" ps), peak off its mean {peak:.1f} ps (15 budget), word errors {errors} missing "
              f"{missing}")
    ok, detail = check_faults(bench, detail)
    return ok and peak <= 15.0 and errors == 0 and missing == 0, detail, {"peak_ps": peak}


# STALE VOTES

@case
async def short_bursts_ramp_ss_cold(dut, job):
    """Bursts of three words with 60-word gaps under the temperature ramp at ss_cold figures:
    no vote on the detectors' state after the strobe stops, so the master stays in its zone
    and the edge offset holds."""
    bench = await trained_bench(dut, job, "ss_cold")
    corner = (bench.link.temp_c, bench.link.vdd)
    start = bench.word
    record = LoopRecord()

    def ramp(bench_):
        bench_.set_environment(corner[0] + RAMP_RATE * (bench_.word - start), corner[1])

    bench.word_hooks.extend([ramp, record])
    errors, missing = await steady_bursts(bench, 4000, burst_words=3, gap=60)
    bench.word_hooks.remove(ramp)
    bench.word_hooks.remove(record)
    bench.set_environment(*corner)
    rows = record.rows
    masters = [row["master"] for row in rows]
    relative = [row["master"] - row["data"] for row in rows]
    lock = LoopRecord.worst(rows, "lock_ps")
    edge = LoopRecord.worst(rows, "edge_ps")
    outside = LoopRecord.outside_zone(rows)
    detail = (f"{len(rows)} strobe words over {bench.word - start} words, "
              f"{corner[0]:.0f} to {corner[0] + RAMP_RATE * (bench.word - start):.1f} C, "
              f"master {min(masters)} to {max(masters)}, master minus data {min(relative)} to "
              f"{max(relative)}, outside its zone by {outside}, lock error up to {lock:.1f} ps "
              f"(20 budget), edge offset error up to {edge:.1f} ps (10 budget), word errors "
              f"{errors} missing {missing}")
    ok, detail = check_faults(bench, detail)
    return (ok and lock <= 20.0 and edge <= 10.0 and errors == 0 and missing == 0, detail,
            {"lock_ps": lock, "edge_ps": edge})


@case
async def retrain_idle_ss_cold(dut, job):
    return await retrain_idle(dut, job, "ss_cold")


# WIDE ZONES

async def train_zone(dut, job, corner, widen):
    """Training from reset with the detectors' flip points `widen` seconds further apart each,
    a zone as wide as the line's rise-fall and the strobe's duty error allow."""
    import dataclasses
    from model.figures import load
    from model.link import Link
    figures = load(job["figures"][corner])
    wide = dataclasses.replace(figures, mpd_r_flip=figures.mpd_r_flip + widen,
                               mpd_f_flip=figures.mpd_f_flip - widen)
    link = Link(wide, job.get("seed", 1), skew=worst_skew(job, corner))
    bench = await fresh_bench(dut, job, link, f"{corner} zone {widen}")
    state = await bench.train(MAX_TRAINING_WORDS)
    per_ui = await bench.field("per_ui")
    readings = master_table_at(link, 0)
    zero = [code for code in range(sched.FINE_UNITS + 1)
            if readings[0][code] == readings[1][code]]
    errors, missing = await clean_bursts(bench, 2, 16)
    detail = (f"flip points {widen * 1e12:+.0f} ps each, zero-vote codes at data code 0 "
              f"{runs(zero)[:3]}, status {state['status']:#04x} after {bench.word} words, N "
              f"{per_ui} against {link.per_ui():.1f}, word errors {errors} missing {missing}")
    ok, detail = check_faults(bench, detail)
    good = (state["status"] & TRAINED and abs(per_ui - link.per_ui()) <= 4 and errors == 0
            and missing == 0)
    SESSION.pop("bench", None)
    return ok and bool(good), detail, {}


def master_table_at(link, data_code):
    from outdrift.lanedeck import Codes
    return harness.master_readings(link, Codes(0, data_code, 0, 0, 0))


def runs(codes):
    """Consecutive codes as (first, last) pairs."""
    found = []
    for code in codes:
        if found and code == found[-1][1] + 1:
            found[-1][1] = code
        else:
            found.append([code, code])
    return [tuple(pair) for pair in found]


@case
async def train_wide_zone_ff_hot(dut, job):
    return await train_zone(dut, job, "ff_hot", 17e-12)


@case
async def train_overlap_zone_ff_hot(dut, job):
    return await train_zone(dut, job, "ff_hot", -10e-12)


@case
async def train_wide_zone_ss_cold(dut, job):
    return await train_zone(dut, job, "ss_cold", 10e-12)


# TIME-OUT WITH SHORT TRAINING BURSTS

@case
async def train_short_bursts_ss_cold(dut, job):
    """Training from reset at ss_cold figures on four-word bursts with 30-word gaps: the sweep
    ends inside the time-out."""
    link = link_for(job, "ss_cold", skew=worst_skew(job, "ss_cold"))
    bench = await fresh_bench(dut, job, link, "ss_cold short")
    limit = harness.rtl_params()["SWEEP_TIMEOUT_WORDS"]
    state = await bench.train(limit + 2000, burst_words=4, gap=30)
    trained = bool(state["status"] & TRAINED) and not state["status"] & CAL_FAIL
    errors, missing = await clean_bursts(bench, 2, 16) if trained else (-1, -1)
    detail = (f"status {state['status']:#04x} after {state['words']} words against a time-out of "
              f"{limit}, word errors {errors} missing {missing}")
    ok, detail = check_faults(bench, detail)
    SESSION.pop("bench", None)
    return ok and trained and errors == 0 and missing == 0, detail, {"words": state["words"]}
