# Master loop: votes taken before the step came back

A master step at clk250 edge t reaches its own votes only after the code register, the decode,
the section (3 to 6 ns at ss_cold through 64 stages), the detector flop and the two-flop
synchroniser. Counted from the decision, the first vote that reflects it is taken at t+4, or t+5
at high codes at ss_cold. The first cut held the master for MASTER_HOLD_CYCLES = 2 cycles after a
step, so it stepped again on a vote taken at its old code and dithered over twice the span of
the flip points (98 to 101 around a flip at 100). A hold of 4 would not fit its 2-bit counter,
and a master that always waits slews one code in five cycles, about 5 codes in the 100 ns supply
edge at ss_cold where N moves 7 to 9.

Fix: the master's thermometer register now decodes the next code, so its lines move on the same
edge as the code register, and a step reaches its own votes four cycles after the decision for
any section and detector delay under 8 ns (MASTER_LATENCY_CYCLES = 4). A shift register of the
last three steps counts the steps in flight. A vote taken with none in flight is settled and
steps the code. A second step may go out while one is in flight only when the last
MASTER_AGREE_VOTES = 3 settled votes and the present vote share one sign. Three, not two: with
two, an overshoot to the first code past the flip gives two late settled votes in a row, the
second step overshoots the other way, and the master cycles over 4 codes at rest. The model's
master (`model.loop.MasterLoop`) is the same rule, and `tests/test_rtl_units.py` checks the RTL
against it cycle by cycle through a detector of four cycles' latency.

A loop model of the rule with a latency of 5 (the first cut's path), and an ideal detector
flipping at code 100 read 4 or 5 cycles late:

| Rule | Rest | Zone of one code | 7 codes in 25 cycles, up | down |
|---|---|---|---|---|
| 3 agreeing votes, 2 in flight | 99 to 100 | 100 | −2 to +1 | −2 to 0 |
| 2 agreeing votes, 2 in flight | 99 to 100 | 100 | −2 to +1 | −2 to +1, cycling after |
| 3 agreeing votes, 3 in flight | 99 to 100 | 100 | −3 to +2 | −3 to 0 |

The logic bench's `master_span_tt` and `master_span_ss_cold` hold the data code with
track_hold and read the detectors 7 ns and 3 ns after the lines move. At tt the master rests on
151 and 152 with the last early code at 151 and the first late at 152. At ss_cold it rests on the
single zero-vote code of its zone (72 between 71 and 73).
