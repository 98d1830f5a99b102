import pytest

from model import loop

CASES = "tests/cases"


def params():
    return loop.read_params(f"{CASES}/params_case.svh")


def test_params_of_the_case_file():
    found = params()
    assert found["TRACK_KP"] == 16
    assert found["TRACK_KI"] == 1
    assert found["TRACK_FRAC_BITS"] == 10
    assert found["ALIGN_WORD"] == 0x3A5CC5E1


def test_garbled_params_file_fails():
    with pytest.raises(loop.ParamError, match="not a localparam"):
        loop.read_params(f"{CASES}/params_garbled.svh")


def test_missing_params_file_and_name_fail(tmp_path):
    with pytest.raises(loop.ParamError, match="missing"):
        loop.read_params(tmp_path / "none.svh")
    short = tmp_path / "short.svh"
    short.write_text("localparam int FINE_MAX = 255;\n")
    with pytest.raises(loop.ParamError, match="TRACK_KP"):
        loop.read_params(short)


def test_the_project_params_parse():
    found = loop.read_params()
    assert found["FINE_MAX"] == 255


def test_alexander_signs():
    # 0 -> 1 between bits 0 and 1: an edge sample equal to the earlier bit is early
    assert loop.alexander([0, 1] + [1] * 30, [0] + [1] * 31) == (1, 1)
    assert loop.alexander([0, 1] + [1] * 30, [1] * 32) == (-1, 1)
    assert loop.alexander([1, 0] + [0] * 30, [1] + [0] * 31) == (1, 1)
    assert loop.alexander([1] * 32, [0] * 32, previous=(0, 0)) == (1, 1)
    assert loop.alexander([1] * 32, [1] * 32, previous=(0, 1)) == (-1, 1)


def test_loop_of_known_gain_converges_in_its_words():
    # ki = 0: each word adds kp * vote to the phase, a code step every one / (kp * vote) words
    tracker = loop.Tracker(params(), kp=16, ki=0)
    vote = 8
    steps = [tracker.update(vote, 8) for _ in range(64)]
    words = 1024 // (16 * vote)
    assert [index for index, step in enumerate(steps) if step] == list(
        range(words - 1, 64, words))


def test_second_order_loop_steps_as_its_equation():
    tracker = loop.Tracker(params())
    phase = integ = 0
    first = None
    for word in range(40):
        integ = min(256, integ + 1 * 4)
        phase += 16 * 4 + integ // 4
        step = tracker.update(4, 4)
        if phase >= 1024:
            phase -= 1024
            assert step == 1
            first = word if first is None else first
        else:
            assert step == 0
    # 64 a word plus a quarter of an integral of 4, 8, ...: the sum of 65 + w reaches 1024 at
    # w = 14
    assert first == 14


def test_frozen_loop_does_not_move_without_transitions():
    tracker = loop.Tracker(params())
    tracker.update(8, 8)
    state = (tracker.integ, tracker.phase)
    assert all(tracker.update(0, 0) == 0 for _ in range(1000))
    assert (tracker.integ, tracker.phase) == state


def test_blocked_step_clears_and_holds():
    tracker = loop.Tracker(params(), kp=255, ki=0)
    assert tracker.update(8, 8, block_up=True) == 0
    assert (tracker.integ, tracker.phase) == (0, 0)
    assert tracker.update(-8, 8) == -1


def test_master_votes():
    assert loop.master_vote(0, 1) == 2          # early on both flops
    assert loop.master_vote(1, 0) == -2         # late on both
    assert loop.master_vote(0, 0) == 0          # between the flip points


def test_master_loop_waits_for_its_own_step_near_lock():
    master = loop.MasterLoop(params(), 100)
    steps = [master.cycle(2, True) for _ in range(10)]
    # settled votes four cycles apart until three agree, then a second step in flight
    assert steps[:9] == [1, 0, 0, 0, 1, 0, 0, 0, 1]
    assert steps[9] == 1
    assert master.code == 104


def test_master_loop_zone_from_zero_or_reversed_vote():
    master = loop.MasterLoop(params(), 50)
    master.cycle(2, True)
    assert not master.zone
    for _ in range(3):
        master.cycle(-2, True)
    assert not master.zone
    master.cycle(-2, True)
    assert master.zone
    master.home(40)
    assert (master.code, master.zone, master.settled) == (40, False, [])
    master.cycle(0, True)
    assert master.zone


def test_master_loop_ignores_uncounted_votes_and_obeys_the_band():
    master = loop.MasterLoop(params(), 60)
    assert all(master.cycle(2, False) == 0 for _ in range(20))
    assert master.cycle(-2, True, low=70, high=200) == 1
    assert master.cycle(2, True, low=0, high=60) == -1
    top = loop.MasterLoop(params(), 255)
    assert top.cycle(2, True) == 0


def test_edge_offset_moves_on_counted_words_against_the_data_step():
    assert loop.offset_step(20, 40, 100, True, 0) == 21
    assert loop.offset_step(20, 40, 100, False, 0) == 20
    assert loop.offset_step(20, 40, 100, True, 1) == 20
    assert loop.offset_step(20, 40, 100, True, -1) == 21
    assert loop.offset_step(40, 40, 100, True, 0) == 39
    assert loop.offset_step(40, 40, 100, True, -1) == 40
    assert loop.offset_step(30, 40, 100, True, 0) == 30
    assert loop.offset_step(5, 100, 90, True, 0) == 4
