"""The logic bench's cases, each with its own known answer, on the model."""

import functools
import traceback

import cocotb
import numpy as np

import harness
import schedule as sched
from harness import CAL_FAIL, DRIFT_FLAG, LOCKED, MASTER_LIMIT, TRAINED

MAX_TRAINING_WORDS = 60000
UI = 500e-12


# CASE FRAME

def case(body):
    """A cocotb test that trains or not as its body says and writes {passed, detail, ...}."""
    @functools.wraps(body)
    async def run(dut):
        job = harness.load_job()
        result = {"case": job.get("case", body.__name__), "passed": False, "detail": ""}
        try:
            passed, detail, figures = await body(dut, job)
            result.update(passed=bool(passed), detail=detail, **figures)
        except Exception as error:
            result["detail"] = f"{type(error).__name__}: {error}"
            result["traceback"] = traceback.format_exc()
        harness.write_result(job, result)
    return cocotb.test()(run)


async def trained_bench(dut, job, link=None, skew=None, **options):
    """A bench on the job's link trained from reset; fails the case if training fails."""
    if link is None:
        if skew is not None:
            job = dict(job, skew=skew)
        link = harness.make_link(job)
    bench = harness.Bench(dut, link, seed=job.get("seed", 1), **options)
    await bench.start()
    state = await bench.train(MAX_TRAINING_WORDS)
    if not state["status"] & TRAINED or state["status"] & CAL_FAIL:
        raise harness.HarnessError(f"training ended with status {state['status']:#04x} after "
                                   f"{bench.word} words")
    return bench


def check_faults(bench, detail):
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

def worst_skew(link, figures_step_codes=None):
    """The start phase that leaves the eye hardest to reach: the eye's centre half a coarse
    step from where tap 0's data code would centre it (cf. K14), found by scanning the link."""
    from outdrift.lanedeck import Codes
    bits = np.array(sched.unpack(0x3A5CC5E1, 32).tolist() * 8, np.int8)
    good = []
    for code in range(0, 256, 2):
        d, _ = link.sample(bits, Codes(0, code, 0, code, code + 100 if code < 155 else 255))
        best = max(np.count_nonzero(np.roll(d, shift)[40:-40] == bits[40:-40])
                   for shift in range(-16, 17))
        good.append(best == len(bits) - 80)
    return good


@case
async def train_worst(dut, job):
    link = harness.make_link(job)
    skew = job.get("skew_worst", 0.0)
    bench = await trained_bench(dut, job, link=link)
    room = harness.rtl_params()["DRIFT_ROOM"]
    codes = bench.codes
    fits = (codes.fine_m + room <= 255 and codes.fine_d >= room
            and not bench.status & MASTER_LIMIT)
    errors, missing = await clean_bursts(bench, 2, 16)
    detail = (f"words {bench.word} sel_d {codes.sel_d} fine_d {codes.fine_d} fine_e "
              f"{codes.fine_e} fine_m {codes.fine_m} status {bench.status:#04x} errors {errors} "
              f"missing {missing}")
    passed, detail = check_faults(bench, detail)
    return (passed and fits and errors == 0 and missing == 0, detail,
            {"training_words": bench.word, "skew": skew, **bench.state()})


async def expect_cal_fail(dut, job, link, pattern=None, burst_words=16, gap=24):
    bench = harness.Bench(dut, link, seed=job.get("seed", 1))
    await bench.start()
    limit = harness.rtl_params()["SWEEP_TIMEOUT_WORDS"] + 2000
    state = await bench.train(limit, burst_words=burst_words, gap=gap, pattern=pattern,
                              align=pattern is None)
    failed = bool(state["status"] & CAL_FAIL) and not state["status"] & TRAINED
    detail = f"status {state['status']:#04x} after {bench.word} words"
    passed, detail = check_faults(bench, detail)
    return passed and failed, detail, {"words": bench.word}


@case
async def cal_fail_no_transitions(dut, job):
    return await expect_cal_fail(dut, job, harness.make_link(job), pattern=[0])


@case
async def cal_fail_closed_eye(dut, job):
    return await expect_cal_fail(dut, job, ClosedEye(harness.make_link(job), job.get("seed", 1)))


@case
async def cal_fail_unreachable(dut, job):
    return await expect_cal_fail(dut, job, MasterEarly(harness.make_link(job)))


# DRIFT

async def drift_run(bench, words_total, environment_at, burst_words=32, gap=harness.GAP_WORDS):
    """Bursts while the environment follows environment_at(word); every word compared."""
    start = bench.word
    errors = missing = 0

    def follow(bench_):
        temp, vdd = environment_at(bench_.word - start)
        bench_.link.environment(temp, vdd)

    bench.word_hooks.append(follow)
    while bench.word - start < words_total:
        await bench.idle(gap)
        record = await bench.burst(burst_words)
        wrong, lost = bench.compare(record)
        errors += wrong
        missing += lost
    bench.word_hooks.remove(follow)
    await bench.idle(4)
    return errors, missing


RAMP_WORDS = 4000            # 64 us of the 1 ms ramp, at its rate
RAMP_RATE = 145.0 / 62500    # degrees a word, -40 to 105 C in 1 ms


@case
async def temperature_ramp(dut, job):
    job = dict(job, environment=[-40.0, 1.8])
    bench = await trained_bench(dut, job)
    before = bench.codes.fine_d
    errors, missing = await drift_run(bench, RAMP_WORDS,
                                      lambda word: (-40.0 + RAMP_RATE * word, 1.8))
    detail = (f"{RAMP_WORDS} words from -40 C at 145 C/ms, data code {before} to "
              f"{bench.codes.fine_d}, word errors {errors}, missing {missing}")
    passed, detail = check_faults(bench, detail)
    return passed and errors == 0 and missing == 0, detail, {"word_errors": errors}


STEP_EDGE_WORDS = 100e-9 / (16 * 0.5e-9)


@case
async def supply_step(dut, job):
    bench = await trained_bench(dut, job)
    results = []
    for low, high in ((1.8, 1.71), (1.71, 1.8)):
        def supply(word, low=low, high=high):
            share = min(1.0, max(0.0, (word - 40) / STEP_EDGE_WORDS))
            return 27.0, low + (high - low) * share
        results.append(await drift_run(bench, 400, supply))
    errors = sum(item[0] for item in results)
    missing = sum(item[1] for item in results)
    detail = f"5% steps down and up with 100 ns edges, word errors {errors}, missing {missing}"
    passed, detail = check_faults(bench, detail)
    return passed and errors == 0 and missing == 0, detail, {"word_errors": errors}


# IDLE

IDLE_WORDS = 6250            # 100 us


@case
async def idle_first_burst(dut, job):
    bench = await trained_bench(dut, job)
    await clean_bursts(bench, 1, 16)
    held = (bench.dut.mpd_r.value, bench.dut.mpd_f.value)
    before = lines_of(bench)
    await bench.idle(IDLE_WORDS)
    after = lines_of(bench)
    still = (bench.dut.mpd_r.value, bench.dut.mpd_f.value) == held
    record = await bench.burst(16)
    await bench.idle(4)
    errors, missing = bench.compare(record)
    detail = (f"codes {'held' if before == after else 'moved'} over {IDLE_WORDS} idle words, "
              f"mpd {'held' if still else 'changed'}, first burst errors {errors} missing {missing}")
    passed, detail = check_faults(bench, detail)
    return (passed and before == after and still and errors == 0 and missing == 0, detail,
            {"first_burst_errors": errors})


@case
async def transitionless_hold(dut, job):
    bench = await trained_bench(dut, job)
    await clean_bursts(bench, 1, 16)
    await bench.idle(harness.GAP_WORDS)
    snapshots = []

    def watch(bench_, rise):
        # after the preamble and the stale bytes have passed
        if rise >= 6:
            snapshots.append(lines_of(bench_))

    await bench.burst(64, pattern=[0], hook=watch)
    moved = len(set(snapshots)) > 1
    detail = f"{len(snapshots)} rclk rises of zeros, codes {'moved' if moved else 'held'}"
    passed, detail = check_faults(bench, detail)
    return passed and not moved and snapshots, detail, {}


# BURSTS

@case
async def one_word_bursts(dut, job):
    details = []
    passed = True
    link = harness.make_link(job)
    bench = await trained_bench(dut, job, link=link)
    for gap in (4, 40):
        for _ in range(8):
            await bench.idle(gap)
            record = await bench.burst(1)
            await bench.idle(6)
            errors, missing = bench.compare(record)
            if errors or missing:
                passed = False
                details.append(f"gap {gap}: errors {errors} missing {missing}")
    offset = await bench.bit_offset()
    detail = f"bit offset {offset}; " + ("; ".join(details) or "every one-word burst right")
    ok, detail = check_faults(bench, detail)
    return passed and ok, detail, {"bit_offset": offset}


@case
async def announced_gap(dut, job):
    bench = await trained_bench(dut, job)
    errors = missing = 0
    for gap in range(1, 17):
        await bench.idle(gap)
        record = await bench.burst(8)
        wrong, lost = bench.compare(record)
        errors += wrong
        missing += lost
    await bench.idle(4)
    detail = f"gaps of 1 to 16 words: word errors {errors}, missing {missing}"
    passed, detail = check_faults(bench, detail)
    return passed and errors == 0 and missing == 0, detail, {}


# LIMITS

async def push(bench, step_seconds, words_limit, until):
    """Skew moved step_seconds a word while bursts run, until until(bench) or the limit."""
    start = bench.word

    def move(bench_):
        add_skew(bench_.link, step_seconds)

    bench.word_hooks.append(move)
    while bench.word - start < words_limit and not until(bench):
        await bench.idle(harness.GAP_WORDS)
        await bench.burst(32)
    bench.word_hooks.remove(move)


@case
async def drift_beyond_range(dut, job):
    bench = await trained_bench(dut, job)
    await push(bench, -1e-12, 6000, lambda b: b.status & DRIFT_FLAG)
    flagged = bool(bench.status & DRIFT_FLAG)
    detail = f"data code {bench.codes.fine_d}, status {bench.status:#04x}"
    passed, detail = check_faults(bench, detail)
    return passed and flagged, detail, {}


@case
async def master_limit(dut, job):
    bench = await trained_bench(dut, job)
    await push(bench, 1e-12, 6000, lambda b: b.codes.fine_m == 255 and b.status & MASTER_LIMIT)
    data_at_limit = bench.codes.fine_d
    await push(bench, 1e-12, 400, lambda b: False)
    held = bench.codes.fine_d <= data_at_limit
    flags = bool(bench.status & MASTER_LIMIT) and bool(bench.status & DRIFT_FLAG)
    detail = (f"master {bench.codes.fine_m}, data {data_at_limit} then {bench.codes.fine_d}, "
              f"status {bench.status:#04x}")
    passed, detail = check_faults(bench, detail)
    return passed and flags and held, detail, {}


# PHASE OF RCLK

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
    detail = "rclk offsets 0 to 3.5 ns, deser 300 and 550 ps: " + (
        "; ".join(failures) or "every burst right")
    passed, detail = check_faults(bench, detail)
    return passed and not failures, detail, {}


# CODES

@case
async def code_step_one_line(dut, job):
    bench = await trained_bench(dut, job)
    steps = []

    def watch(bench_):
        steps.append(bench_.lines[0])

    bench.word_hooks.append(watch)
    await push(bench, 0.5e-12, 600, lambda b: False)
    bench.word_hooks.remove(watch)
    changes = [bin(a ^ b).count("1") for a, b in zip(steps, steps[1:]) if a != b]
    detail = f"{len(changes)} data code steps, lines switched {sorted(set(changes))}"
    passed, detail = check_faults(bench, detail)
    return passed and changes and all(count == 1 for count in changes), detail, {}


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
    slipped = bench.edge_slip
    errors, missing = await clean_bursts(bench, 2, 16)
    recovered = bench.edge_slip == 0 and bench.pg_rst_count > resets
    detail = (f"edge samples {slipped} bits off after a lost pulse, pg_rst "
              f"{bench.pg_rst_count - resets} times after, data code {before} to "
              f"{bench.codes.fine_d}, next bursts' errors {errors} missing {missing}")
    passed, detail = check_faults(bench, detail)
    return passed and recovered and errors == 0 and missing == 0, detail, {}
