Design review
=============

How coverage is marked: the last column names the signoff row, bench, logic bench case or test that
covers the finding and the run that last ran it. ``.ci/run`` on 50a76c0 is the whole CI run that
most rows cite (the last, on b49faed after the receiver's matching repair, is in the datasheet with
its lane, model and receiver figures, and row K19 cites it), on a fresh clone of that commit with
the stock ngspice build: its lane, ``sdl_sweep`` and ``sdl_code``
benches simulate Magic's extraction of both delay lines ("extraction"), its model bench takes the
lines' figures from that extraction ("model"), and it ran ``make test`` and the logic bench, whose
36 cases (the RTL on the model, with the committed schematic figures in ``tests/cases/``) all
passed; a case's figures come from the earlier run named beside them. A deck run outside CI is named
with its source and, where recorded, its commit and build. "Open" gives the ``signoff/pending`` key
of an unmet figure or an unbuilt part, "not run" marks what no run covers, and "built" says only
that the part is in the cells or the RTL.

The plan was read against the specification for faults that can be shown with a concrete case:
headroom, range, stability and start-up at the worst corner, the logic's sequences and the CPU time
of the longest run. Its figures came from the kit's Liberty tables, model files and hand
calculation; no circuit was simulated for the review. Each finding that held is listed with the fix
now in the architecture and the run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold a 5% supply step moves gate delay by 19 to 26%. With 1.3 to 2 ns of strobe delay
       unmatched by the DQ path, the sampling point moves 250 ps or more within the 100 ns edge,
       past the 80 ps available.
     - blocks drift_margin
     - DQ passes an identical sdl at a fixed code and a copy of the phase generator's divider and
       buffer delay, so only the trained offset (about 200 ps) is unmatched. The step is defined
       inside the ±5% range.
     - Row drift_margin, bench model, ``.ci/run`` on 50a76c0 (model): 0.355, 0.215, 0.258 and 0.289
       UI at tt, ss_cold, ss_hot and ff_hot, the step cases inside the ±5% range; row
       model_agreement, bench lane, same run (extraction): 0.2 to 11.2%. Built and in that lane: the
       strobe line ``sdl``, the DQ line ``sdl_dq`` from the sdl's own sub-circuits at fixed code 64
       (a one-section line since V1, not a second sdl) and the matched DQ path in ``phgen``. The DQ
       line's match to the strobe data section on the extraction, 2.10 ps at tt against 2, other
       corners not run: open, ``signoff/pending`` dq_line_match.
   * - R2
     - Delay per fF spreads 1.9 to 2.5 times from ff_hot to ss_cold and the MIM unit 1.35 to 1.6
       times, so a 5.5 ps step at ff_hot is 17 to 24 ps at ss_cold, over the 15 ps row.
     - blocks delay_step or delay_range
     - 8-bit fine codes with 255 units a section, about 13 ps per code at ss_cold and 3.7 ps at
       ff_hot.
     - Rows delay_step and delay_range, bench ``sdl_sweep``, ``.ci/run`` on 50a76c0 (extraction):
       largest step 7.04, 12.93, 10.80 and 4.12 ps at tt, ss_cold, ss_hot and ff_hot against 15;
       range 1639 ps at ff_hot against 500. Built: 255-unit sections in ``cells/sdl.spice``, drawn
       in ``layout/``.
   * - R3
     - The delay per code falls 12 to 18% over temperature at ss and moves about 20% on a supply
       step, so a half-UI offset fixed at training leaves the data sampler 30 to 45 ps off centre.
     - blocks drift_margin
     - A master fine section locked one UI after the data section gives the codes per UI
       continuously; the edge offset is half of it.
     - Row drift_margin, bench model, ``.ci/run`` on 50a76c0 (model): ramp cases 0.242 to 0.405 UI,
       step cases 0.215 to 0.402 UI, the least 0.215 UI at ss_cold. Logic bench case
       ``master_code_drift`` (passed in ``.ci/run`` on 50a76c0; figures from ``signoff sim ...
       logic`` on 0730e49): master minus data 70.3 against 70.8 codes under 20% more delay per code.
       The edge-offset error through the model's step and ramp cases, 27.2, 41.3, 26.9 and 27.0 ps
       at tt, ss_cold, ss_hot and ff_hot against the 10 ps budget line (same run): open,
       ``signoff/pending`` edge_offset_budget.
   * - R4
     - After a burst, the rx gearbox repeats the held byte, which has transitions, so each word
       votes one way and the code runs off by about 98 codes in a 100 µs idle.
     - blocks idle_burst
     - A toggle bit per byte in deser; only bytes whose toggle moved are kept; sixteen clk250
       cycles without a new byte mean idle.
     - Row idle_burst, bench model, ``.ci/run`` on 50a76c0 (model): 0 errors in the 256-bit burst
       after 100 µs of idle at every corner. Logic bench case ``idle_first_burst`` (passed in
       ``.ci/run`` on 50a76c0; figures from ``signoff sim ... logic`` on 0730e49): all three codes
       bit-identical over 6250 idle words, first burst clean.
   * - R5
     - The sampling clocks trail their DQS edge by 0.8 to 1.3 ns, so a burst that opens on its first
       DQS edge loses its first bits.
     - blocks idle_burst
     - Eight-edge preamble with DQ low, eight-edge postamble, bursts of a multiple of eight bits.
     - Rows prbs and prbs_bits, bench lane, ``.ci/run`` on 50a76c0 (extraction): 0 errors, 128 bits
       sent, delivered and compared at every corner, in bursts with the eight-edge preamble and the
       16-edge postamble of L7; row idle_burst, bench model, same run: 0 errors at every corner. The
       logic bench sends the same format (row logic_bench, passed in ``.ci/run`` on 50a76c0).
   * - R6
     - A fine span of 616 ps at ff_hot holds a 400 ps eye only for 43% of start phases. Switching a
       coarse tap on a running clock can cut a pulse, and switching many units at once can add an
       edge.
     - blocks prbs at ff_hot
     - The coarse tap is the sweep's outer loop and moves only while DQS is idle, with the phase
       generator reset in the same gap; fine codes move one unit per word in hardware.
     - Row prbs at ff_hot, bench lane, ``.ci/run`` on 50a76c0 (extraction): 0 errors in 128 bits at
       tap 3 and data code 49, trained by the logic on the model. Bench ``sdl_sweep`` of the same
       run prints the window over the coarse step at ff_hot, 1.35 against the architecture's 1.33
       (gated by no row). Logic bench cases ``train_worst_tt``, ``train_worst_ff_hot``,
       ``train_worst_ss_cold`` and ``override_ramp`` (passed in ``.ci/run`` on 50a76c0; figures from
       ``signoff sim ... logic`` on 0730e49): trained from the worst start phase; an override of 40
       codes ramps one unit a word.
   * - R7
     - Units that all load one polarity give 14 ps per code on one edge and 10 ps on the other at
       ss_cold, 120 ps of DQS duty error at code 30.
     - blocks drift_margin
     - Consecutive units sit on nodes of opposite polarity.
     - Built: alternating units in ``cells/sdl.spice``. No row gates the rise-fall difference. Bench
       ``sdl_sweep``, ``.ci/run`` on 50a76c0 (extraction), prints its largest rise − fall, 25.9,
       79.6, 41.9 and 22.7 ps at tt, ss_cold, ss_hot and ff_hot, which includes the sweep's own line
       switching; ``benches/blocks/sdl.sp`` (schematic, outside CI, before the enables, not run on
       the extraction) gives 2.7 to 7.0 ps at tap 0 and up to 13.5 ps at code 0 over the taps. Open:
       ``signoff/pending`` duty_budget. The model takes rising and falling delay per code from its
       sdl deck (row drift_margin, bench model, same run).
   * - R8
     - The untrimmed driver (31 to 64 Ω) and ODT move the mid-swing from 0.124 to 0.167 V, so a
       fixed VDDQ/4 reference sits up to 25 mV off and narrows the eye at ss_hot.
     - blocks eye_width
     - The bench sets VREF to each corner's measured mid-swing, scaled with VDDQ. The receiver is
       specified by bandwidth. Each ODT head has at least 40 contacts.
     - Rows eye_height and eye_width, bench lane, ``.ci/run`` on 50a76c0 (extraction): 172.5 and
       164.9 mV, 0.861 and 0.827 UI at ss_cold and ss_hot, with VREF at each corner's measured
       mid-swing (134.6 and 128.2 mV). The eye at the DQ receiver output at ss_hot, 0.827 UI, misses
       the architecture's 0.84 UI budget line: open, ``signoff/pending`` eye_budget. ODT heads: 47
       poly contacts a head, read in ``cells/odt.spice``, not run.
   * - R9
     - Full delay tables at five points cost about 11 CPU minutes a corner, and faults that rerun
       the lane at four corners take over 40 minutes on 8 cores.
     - misses the CI target
     - Lean block measurements, parallel model cases, faults on short benches.
     - Not met: the whole ``.ci/run`` on 50a76c0 took 66.0 minutes of wall time against the 50 aimed
       at and the 60-minute hard line, and 273.7 CPU minutes (CI's log, in the datasheet's Run
       times). Open: ``signoff/pending`` cpu_budget. The faults are aimed at short benches
       (``rx_pair`` at tt, the logic bench, the model): the faults check took 681 s of that run.
   * - R10
     - Choosing the clk250 edge leaves 1 ns of margin, not 2 ns, and eight staggered sampler
       outputs leave one 250 ps slot for all sixteen bits.
     - minor
     - The plan states 1 ns, and deser retimes in two steps.
     - Built: two-step retime in ``cells/deser.spice``. Rows prbs and prbs_bits, bench lane,
       ``.ci/run`` on 50a76c0 (extraction): 0 errors in 128 bits at every corner, ff_hot included.
       Logic bench case ``rclk_phase_sweep`` (passed in ``.ci/run`` on 50a76c0; figures from
       ``signoff sim ... logic`` on 0730e49): rclk swept over a whole period against clk250 with
       deser's outputs at 300 and 550 ps, every burst right. deser's window for the edge clocks is
       bisected at tt only: open, ``signoff/pending`` deser_window.

Second review
-------------

A second reading of the plan and the specification gave three more cases. Each held for the plan.
The parts involved were not built when the review was made; all three are built now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The clk250 capture edge is chosen at training, but the rclk launch drifts with supply and
       temperature. Trained at 1.89 V with 1 ns of margin, a drop to 1.71 V moves a 2.5 ns strobe
       path by about 1 ns, so the gearbox captures changing bits while every row still passes.
     - blocks prbs and idle_burst under drift
     - The rx gearbox writes deser bytes into a short FIFO on rclk and reads them on clk250, deep
       enough for the whole latency drift. The model carries the rclk phase, and the drift cases
       compare received words.
     - Built: an eight-entry FIFO written on rclk's fall (``rtl/dqslice_rx_fifo.sv``, FIFO_DEPTH =
       8). Logic bench cases ``rclk_phase_sweep``, ``supply_step`` (tt), ``temperature_ramp`` (4000
       words) and ``supply_step_ss_cold`` (passed in ``.ci/run`` on 50a76c0; figures from ``signoff
       sim ... logic`` on 0730e49): no word error, with rclk at the model's strobe-path phase. The
       model's drift cases (row drift_margin, bench model, same run) judge the samplers and do not
       pass the FIFO. In the routed logic the FIFO's write enable misses rclk setup by 2.18 ns (flow
       outside CI, on fdba77f): open, ``signoff/pending`` flow_setup.
   * - S2
     - The gearbox keeps preamble and postamble bytes, so a one-word burst gives six bytes and the
       next burst is packed across word boundaries. A self-synchronising PRBS checker still counts
       no errors.
     - blocks idle_burst
     - Word assembly restarts at the first byte after idle, preamble and postamble are dropped, a
       word-valid output is added, and idle_burst compares rx_word with the words sent.
     - Built: ``rtl/dqslice_rx_gearbox.sv`` with ``rx_valid``. Logic bench cases ``one_word_bursts``
       and ``one_word_bursts_extremes`` (passed in ``.ci/run`` on 50a76c0; figures from ``signoff
       sim ... logic`` on 0730e49): one-word bursts at the trained offset and at offsets 9 and 16,
       every word right. Row idle_burst (bench model, same run) compares the model's sampled bits
       with the bits sent by position, not ``rx_word``.
   * - S3
     - The eye rows bind on the extracted lane, but the lane bench would run the schematic sdl, and
       both eye figures are taken before the sdl, so they would pass and be reported as extracted.
     - blocks eye_height and eye_width as stated
     - The extracted sdl netlist is used for both instances in the lane bench and in the model's
       sdl measurements, the bench fails when it is missing, and the CPU time is estimated again.
     - Rows eye_height and eye_width, bench lane, ``.ci/run`` on 50a76c0 (extraction): 172.5 and
       164.9 mV, 0.861 and 0.827 UI at ss_cold and ss_hot. Built: both lines drawn (``layout/``);
       DRC, LVS and extraction in ``signoff/sdl.toml`` passed in the same run; the models
       configuration gives both their ``layout`` key, so the lane, the model and the sweep simulate
       Magic's extraction, and ``outdrift/drawn.py`` stops the lane and the model when a drawn cell
       comes as its schematic (``tests/test_drawn.py``, in ``make test`` of that run). The CPU time,
       measured again in that run, is over its lines (lane 1121 to 1266 against 1200, sweep 1800 to
       1895 against 1500 CPU s a corner): open, ``signoff/pending`` cpu_budget.

Review of the first lane
------------------------

The first lane was read as a design review: every cell netlist, the lane bench, the block decks,
the datasheet and the design notes, with the lane's waveforms measured again by independent code.
Each finding below gives its failing case, the fix now built or the reason it is not, and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss_cold the dq − dqb crossings at the samplers spread over 391 ps, ones stretched about
       170 ps; 3 errors in 131 bits at ss_cold and 1 in 133 at ss_hot. The receiver on the real
       pad waveform distorted far more than its clean-edge deck showed.
     - blocks prbs
     - Traced block by block with the DQ path deck (``doc/notes/dq-path-trace.md``): the
       receiver added −48 ps of pulse-width distortion at ss_cold and +41 ps at ff_hot (a
       single-ended converter resting off the inverter threshold), the sdl −28 ps (a tap buffer
       without a partner and an unbalanced fine stage at the slow corners), the phase generator
       −4 to −6 ps. The receiver is now symmetric with self-biased inverters, the sdl's tap
       buffers are pairs and its fine stage balanced at the slow corners, and the phase
       generator's split has a small input stage and stronger data pull-ups.
     - Rows prbs and prbs_bits, bench lane, ``.ci/run`` on 50a76c0 (extraction): 0 errors in 128
       bits at every corner; the lane's samplers' eye 0.853, 0.820, 0.729 and 0.857 UI and crossing
       spread 72.6, 89.1, 135.9 and 71.9 ps at tt, ss_cold, ss_hot and ff_hot (printed, no row).
       Block decks ``rx.sp``, ``sdl.sp``, ``phgen.sp`` and ``dqpath.sp`` at four corners: schematic,
       outside CI, the DQ path and phase generator decks before the routes. The receiver's +12.9 ps
       at ss_cold in the DQ path deck and the phase generator's split are over their rise-fall
       shares: open, ``signoff/pending`` duty_budget; the samplers' eye at ss_hot is under its 0.80
       UI: open, ``signoff/pending`` eye_budget.
   * - L2
     - The lane cost 28 to 34 CPU minutes a corner under SPARSE, a third of it a training burst.
     - blocks CI
     - Every project deck and signoff's headers solve with KLU; the training burst is gone and
       the codes come from short block decks; ``rusage all`` figures are printed.
     - CI's log of ``.ci/run`` on 50a76c0 (extraction, stock build), in the datasheet's Run times:
       the lane 1121 to 1266 CPU s a corner (917 to 1080 s its transient) against the rebased 1200,
       over at tt. Open: ``signoff/pending`` cpu_budget. KLU in both configurations' ``[spice]
       options``.
   * - L3
     - The plan gave 8-bit fine code ports; the cell takes 255 thermometer lines a section.
     - minor
     - The architecture's port tables say that the logic decodes each code to its lines.
     - Built: ``rtl/dqslice_therm.sv`` decodes each code to its lines, registered. Logic bench case
       ``code_step_one_line`` (passed in ``.ci/run`` on 50a76c0): one line a step;
       ``tests/test_rtl_units.py`` ``test_decode_changes_one_line_a_step`` (in ``make test`` of that
       run). The flow is written and runs outside CI (``make flow``, on fdba77f): at the slow corner
       the master clamp and thermometer decode take 28 ns of the 4 ns clk250 cycle. Open:
       ``signoff/pending`` flow and flow_setup.
   * - L4
     - ``ser8.spice`` wrote twelve gates out device by device; the sdl deck repeated 255 sources
       a section; ``lane.py`` mixed deck writing, measurements and the lane run.
     - minor
     - ``ser8`` built from small subcircuits (the ser8 deck gives the same figures at four
       corners); thermometer lines from ``benches/lib/therm.spice``, written by its generator;
       the lane split into ``lanedeck.py``, ``blockmeas.py`` and ``lane.py`` (``blockmeas.py`` went
       when the codes came from the logic, whose block figures are the model's).
     - No reading at a later review is recorded for these files. Built: ``ser8`` from small
       subcircuits (``ser8.sp`` run again at four corners after the change, schematic, outside CI:
       the same figures); ``.ci/run`` on 50a76c0 checks ``benches/lib/therm.spice`` against its
       generator and runs ``lanedeck.py`` and ``lane.py`` as bench lane; ``blockmeas.py`` is gone.
   * - L5
     - The samplers' eye was not measured, so the eye rows hid the errors at ss_cold.
     - blocks prbs
     - The lane prints the eye width of dq − dqb at the samplers, the spread of its crossings
       and the data clocks' offset from its centre.
     - Bench lane, ``.ci/run`` on 50a76c0 (extraction): the samplers' eye 0.853, 0.820, 0.729 and
       0.857 UI, its crossing spread and the data clocks' offset from its centre (−14.1, −6.9, −2.8
       and −10.2 ps) at tt, ss_cold, ss_hot and ff_hot, beside the model's eye at the same point;
       printed, gated by no row. The model's samplers' eye is wider than the lane's by 0.071, 0.013,
       0.132 and 0.059 UI against the 0.02 allowed: open, ``signoff/pending`` model_sampler_eye.
   * - L6
     - The phase detector steers nothing yet; every lane's codes come from the bench.
     - blocks the mission
     - The RTL's phase detector and loops, trained on the model in Icarus through cocotb, give
       the codes of the transistor lane at every corner.
     - Bench lane at every corner on the logic's codes, ``.ci/run`` on 50a76c0 (extraction): rows
       prbs, prbs_bits and model_agreement; rows drift_margin and idle_burst, bench model, same run
       (model); row logic_bench, 36 cases and 0 failures, same run (RTL on the model). The training
       trace in the datasheet (``doc/plots/training.png``) was last drawn with commit c1b5563,
       before the master loop's repairs, and not since. The routed logic misses setup in the
       tracking update after the phase detector (44 ns in a 16 ns word at the slow corner; flow
       outside CI, on fdba77f): open, ``signoff/pending`` flow_setup.
   * - L7
     - An eight-edge postamble left the last five bits inside deser; they would have come out as
       a stale byte of the next burst.
     - blocks idle_burst
     - A 16-edge postamble, worked out from the circuit (``doc/notes/deser-end-of-burst.md``);
       deser's toggle bit ``rtog`` moves on every rclk rise that hands out new samples and stops
       with rclk; the lane compares every bit sent by position and prints bits sent and
       delivered. deser has no reset, so a burst's first word (the previous postamble's samples)
       is marked new too and must be dropped by the logic with the preamble.
     - Bench lane, ``.ci/run`` on 50a76c0 (extraction): 128 bits sent, delivered and compared by
       position at every corner, 0 errors. ``deser.sp`` at four corners and six crossed corners,
       every bit delivered in order: schematic, outside CI. Logic bench case ``one_word_bursts``
       (passed in ``.ci/run`` on 50a76c0; figures from ``signoff sim ... logic`` on 0730e49): the
       first word dropped with the preamble, every word right.
   * - L8
     - Off units' plates floated, so the first edges after a quiet spell were late or lost.
     - blocks idle_burst and prbs
     - Each unit has a minimum PMOS across it, gated by its own line, so an off unit is shorted
       and holds no charge.
     - Row idle_burst, bench model, ``.ci/run`` on 50a76c0 (model): 0 errors at every corner, with
       the first-edge delay that the model's sdl deck measures on the extraction. Quiet-spell deck
       ``benches/blocks/sdl_quiet.sp`` (schematic, outside CI, on the cells before the one-section
       DQ line; figures recorded in bafd6f3 and eace6b8): no edge lost; first minus settled edge up
       to −3.45 ps at ss_cold and +2.84 ps at ss_hot from rest, 2.04 ps on the master after 1 µs at
       ss_hot, within 1.6 ps at tt, against the 2 ps aimed at; ff_hot and the extraction not run.
       Open: ``signoff/pending`` sdl_first_edge.
   * - L9
     - The eye budget from pad to samplers did not close at ss_cold.
     - blocks drift_margin at ss_cold
     - The repairs of L1, and the DQ path deck that measures the eye at the receiver output,
       after the DQ sdl and at the samplers.
     - Bench lane, ``.ci/run`` on 50a76c0 (extraction): eye at the DQ receiver output 0.861 and
       0.827 UI and at the samplers 0.820 and 0.729 UI at ss_cold and ss_hot, against the budget's
       0.84 and 0.80: met at ss_cold, missed at ss_hot. The point after the DQ sdl is measured only
       by ``dqpath.sp`` (schematic, outside CI, DQ sdl at code 32, before the routes): 0.821 and
       0.836 UI against 0.81. Open: ``signoff/pending`` eye_budget. Row drift_margin at ss_cold,
       bench model, same run: 0.215 UI.
   * - L10
     - The lane alone would use up the CPU budget.
     - blocks CI
     - KLU, lean block measurements, no training burst; only ``sdl_sweep`` steps every code.
     - CI's log of ``.ci/run`` on 50a76c0, in the datasheet's Run times: lane 18.7 to 21.1,
       ``sdl_sweep`` 30.0 to 31.6 and model 4.4 to 5.7 CPU minutes a corner against 20, 25 and 6;
       66.0 minutes of wall time against the 60-minute hard line. Only ``sdl_sweep`` steps every
       code. Open: ``signoff/pending`` cpu_budget.
   * - L11
     - The master code walks during idle, since the flop holds its last sample.
     - blocks idle_burst and drift_margin
     - The master counts votes only on words with transitions, blanked for MASTER_BLANK_WORDS
       after idle, and is clamped between 0.5 and 1.5 times N (``rtl/dqslice_master_loop.sv``).
     - Logic bench case ``idle_first_burst`` (passed in ``.ci/run`` on 50a76c0; figures from
       ``signoff sim ... logic`` on 0730e49): ``mpd`` held at its last level, all three codes
       bit-identical over 6250 idle words; the clamp in ``tests/test_rtl_units.py``
       ``test_master_loop_latency_zone_home_clamp_and_limit`` (in ``make test`` of that run). Row
       idle_burst, bench model, same run: 0 errors at every corner.

Review of the corners
---------------------

The corners work was read as a design review: every cell netlist, the benches and their
measurement code, the lane deck, the datasheet, the pending list and the plan for the logic and
model; ``.ci/run`` was run again on a clean clone, and the lane's waveforms at all four corners
were measured again by independent code (0 errors in 128 bits at every corner, energy and pad eye
within 0.03 pJ/bit and 0.2 mV of the printed figures). K1 to K7 are repairs of what is built, K8
to K13 rules for what comes next, and K14 to K18 came from a further reading of the changed plan
by hand arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The single master flop flipped at 0.76 to 0.82 UI at ss_cold: a falling master reached it
       through two inverters while its NMOS input gate closed one inverter after ``outd`` rose,
       so the edge offset would be 45 to 59 ps short and the data samplers that far late.
     - blocks drift_margin
     - Two flops of one circuit, ``mpd_r`` on the rise and ``mpd_f`` on the fall of ``outd``, each
       reached by the master and ``outd`` through equal inverters with equal loads; the decision
       is a race of two like edges on series NMOS. The loop sums both votes, so ``outd``'s duty
       error cancels between the two flip points. The decision stage's pull-up was then widened,
       since at minimum size both flops read early from about 1.3 UI at ss_cold
       (``doc/notes/sdl-master-detector.md``).
     - Built and drawn: the two flops in ``cells/sdl.spice``. Their flip points on the extraction,
       the model bench's detector deck in ``.ci/run`` on 50a76c0: ``mpd_r`` −28.4, +5.9, +0.3 and
       −19.7 ps and ``mpd_f`` −9.4, −1.6, −3.4 and −5.5 ps from one UI at tt, ss_cold, ss_hot and
       ff_hot against ±20, missed at tt; ``benches/blocks/sdl_mpd.sp`` through ``python3 -m
       outdrift.mpd`` (schematic, outside CI) gives ``mpd_r`` 22 to 41 ps early. Open:
       ``signoff/pending`` mpd_flip_points. Row drift_margin, bench model, same run: met at every
       corner, 0.215 UI at ss_cold; the edge-offset error through the step and ramp cases reaches
       41.3 ps at ss_cold against 10: open, ``signoff/pending`` edge_offset_budget.
   * - K2
     - The lane carried none of the route loads that the decks placing its codes had, and the
       master's 20 fF dummy made it lag the data section by 27 to 34 ps more than in the sdl deck.
     - blocks prbs, eye_width, LVS
     - One route table, ``benches/lib/routes.spice``, included by the lane, the block
       measurements and the block decks. The master's dummy stays in the cell as the estimate of
       a drawn copy of the ``outd`` route.
     - Rows prbs and eye_width, bench lane, ``.ci/run`` on 50a76c0 (extraction): met at every corner
       they bind; LVS of both drawn lines in ``signoff/sdl.toml``, same run: matched.
       ``benches/lib/routes.spice`` loads the lane, the model's decks and the block decks; inside
       the drawn lines the extraction has replaced the estimates. Master minus data referred to
       equal codes, printed by the lane in that run: 3.8 to 15.7 ps over the four corners; on the
       schematic ``sdl.sp`` within 0.03 ps and ``outdrift.mpd`` within 0.2 ps (outside CI).
   * - K3
     - deser hands out right bytes only while the edge clocks lie about 0.1 to 1.1 UI after the
       data clocks, read from the netlist; a sweep of the data code alone leaves that window, and
       a pulse lost in one section leaves the dividers a period apart.
     - blocks training and prbs
     - The window is measured; the logic will move the data and edge codes together and pulse
       ``pg_rst`` in every gap.
     - ``python3 -m outdrift.deserwin`` on ``benches/blocks/deser.sp`` (schematic, outside CI):
       every byte right from −50 to 675 ps at tt, 20 runs; ss_cold, ss_hot and ff_hot run at 250 ps
       only. Open: ``signoff/pending`` deser_window. Logic bench cases ``train_worst_tt``,
       ``train_worst_ff_hot``, ``train_worst_ss_cold`` and ``lost_pulse`` (passed in ``.ci/run`` on
       50a76c0; figures from ``signoff sim ... logic`` on 0730e49): trained from the worst start
       phase, the lost pulse recovered at the next gap's ``pg_rst``.
   * - K4
     - ``sdl_sweep`` took its line schedule from the wrong edge, so each unit turned on about
       160 ps after its own code's rising edge had passed and every rising step was read one code
       late.
     - blocks delay_step
     - Each section's lines are timed from its own first fine node and stage delays for the same
       input edge (396 ps of lead at tt against 899 ps read before); the deck stops when a line
       would switch within 100 ps of its node's crossings, and the post script fails on a first
       rising step that is not positive (``doc/notes/sdl-sweep-schedule.md``).
     - Row delay_step, bench ``sdl_sweep``, ``.ci/run`` on 50a76c0 (extraction): 7.04, 12.93, 10.80
       and 4.12 ps; first rising steps 5.17, 9.54, 7.96 and 3.28 ps (data) and 5.07, 9.38, 8.32 and
       3.41 ps (edge) at tt, ss_cold, ss_hot and ff_hot, smallest fine step 2.00 ps.
       ``tests/test_sweep.py`` (the pilot's lead, one of them past half a period; in ``make test``
       of that run). Pending row ``sdl_first_code_step`` removed.
   * - K5
     - ``step_max_ps`` left out the edge selector's coarse gaps.
     - blocks delay_step
     - Both sections are measured at code 0 and code 255 at every tap; each selector's gap, tap
       k+1 at code 0 less tap k at code 255, on both edges goes into ``step_max_ps``.
     - Row delay_step, bench ``sdl_sweep``, ``.ci/run`` on 50a76c0 (extraction): every coarse gap
       negative, the largest −1227, −2285, −2025 and −628 ps at tt, ss_cold, ss_hot and ff_hot,
       since the fine span covers several coarse steps. ``tests/test_sweep.py`` (a gap on one
       selector and one edge only, the worst picked in both orders; in ``make test`` of that run).
   * - K6
     - ``rx_pair`` loads each receiver with a stale copy of the sdl input, on one shared pad node.
     - blocks rx_mismatch
     - Each true output drives a copy of the sdl's input inverter (0.6/1.43 µm), held to
       ``cells/sdl.spice`` by a test, and the route ``route_rx_sdl``; each complementary output
       the lane's inverter and the same route. The deck cannot instantiate a part of the sdl,
       since signoff gives it only the cells it instantiates. The shared pad is stated with the
       figure.
     - Row rx_mismatch, bench ``rx_pair``, at four corners since K19 (figures there);
       ``tests/test_rxpair.py`` holds the load to ``cells/sdl.spice``. Outside CI, on the receiver
       before: the stale load gave the same within 0.01 ps, separate pads 0.3 ps less
       (``doc/notes/rx-pair-load.md``).
   * - K7
     - The measurements made in the sweep's and the receiver pair's control blocks have no tests.
     - minor
     - Both decks write their waveforms and compute nothing; ``outdrift.sweep`` and
       ``outdrift.rxpair``, their post scripts, form the figures and fail on a missing, extra or
       unpaired edge and a garbled table. The quiet-spell deck's first-edge measurement is
       tested in ngspice on edges of known delay.
     - pytest, in ``make test`` of ``.ci/run`` on 50a76c0: ``tests/test_sweep.py`` (15 cases),
       ``tests/test_rxpair.py`` (known rise and fall mismatch of unequal size in both orders, sign,
       factor of two, missing and extra edges), ``tests/test_sdl_quiet.py`` (edges of known delay in
       ngspice), and the earlier ``tests/test_mpd.py``, ``tests/test_deserwin.py``,
       ``tests/test_sdl_reach.py``.
   * - K8
     - The planned model needed about 55 CPU minutes a corner and 850 for a whole CI run.
     - blocks landing
     - Block figures from sub-block decks, three drift points, parallel cases; the DQ instance's
       parked sections disabled (K13).
     - The model bench's CPU a corner, CI's log of ``.ci/run`` on 50a76c0 (delay lines extracted):
       262 to 344 s (4.4 to 5.7 minutes) against 6 minutes, met. The whole run's budget: open,
       ``signoff/pending`` cpu_budget.
   * - K9
     - A FIFO written on rclk's rise strands a burst's last byte, which becomes the next burst's
       first byte after idle.
     - blocks idle_burst and prbs
     - The rx gearbox writes on rclk's fall, drops the leftover byte and restarts word assembly
       after every stop, at the trained bit offset; the bench reproduces rclk's schedule and
       deser's output delay.
     - Built: ``rtl/dqslice_rx_fifo.sv`` and ``rtl/dqslice_rx_gearbox.sv`` write on rclk's fall and
       drop the leftover byte. Logic bench cases ``one_word_bursts`` and
       ``one_word_bursts_extremes`` (passed in ``.ci/run`` on 50a76c0; figures from ``signoff sim
       ... logic`` on 0730e49): one-word bursts at offsets 9 and 16, every word right. Row
       idle_burst, bench model, same run: 0 errors at every corner (the model does not pass the
       FIFO).
   * - K10
     - drift_margin would be judged on an eye about 0.08 UI wider than the lane's samplers see.
     - blocks drift_margin
     - The model takes the DQ path's delay after the receiver by run length from a deck on the
       pad waveform; the lane prints the model's eyes beside its own; drift_margin at the
       samplers.
     - Row drift_margin at the samplers, bench model, ``.ci/run`` on 50a76c0 (model): 0.215 to 0.355
       UI. Bench lane of the same run prints the model's and the transistor lane's eyes at every
       corner: the model's samplers' eye is wider by 0.071, 0.013, 0.132 and 0.059 UI against the
       0.02 allowed. Open: ``signoff/pending`` model_sampler_eye.
   * - K11
     - At ff_hot the sweep could centre where the master rests at 255 with nothing flagged.
     - blocks drift_margin at ff_hot
     - The sweep centres only on a tap whose centre keeps 14 codes below it and the master
       within 255, taking the lowest such tap and code, or fails calibration; ``master_limit`` in
       the status.
     - Logic bench cases ``train_worst_ff_hot`` and ``cal_fail_unreachable`` (passed in ``.ci/run``
       on 50a76c0; figures from ``signoff sim ... logic`` on 0730e49): ff_hot from the worst start
       phase, master 233 with ``master_limit`` low; the unreachable eye ends in ``cal_fail``. Bench
       lane, ``.ci/run`` on 50a76c0 (extraction): at ff_hot the logic trained on the model to tap 3
       and master code 213, and row prbs met.
   * - K12
     - Tap changes and ``pg_rst`` land in a gap that the logic cannot see coming.
     - blocks prbs and training
     - The ``rd_en`` burst notice; taps and ``pg_rst`` change only while it is low.
     - Logic bench case ``announced_gap`` (passed in ``.ci/run`` on 50a76c0; figures from ``signoff
       sim ... logic`` on 0730e49): bursts announced 0 to 15 words after a tap change, no tap change
       or ``pg_rst`` with ``rd_en`` high, no word lost.
   * - K13
     - The DQ instance's parked edge and master sections toggled with every data edge: about a
       quarter of the lane's active transistors and about 4 mW at tt by estimate.
     - energy and CPU
     - ``en_d``, ``en_e`` and ``en_m`` stop a section's chain while its input gate stays on the
       tap; the DQ instance runs its data section only.
     - Row energy, bench lane, ``.ci/run`` on 50a76c0 (extraction): 20.22 pJ/bit at tt against 30,
       met. The two delay lines draw 25.11 mW against the architecture's 14: open,
       ``signoff/pending`` energy_parts. The enables' effect, the lane at tt outside CI (schematic,
       routes in, same burst and codes; ``doc/notes/lane-routes-cpu.md``): 20.66 pJ/bit before and
       18.51 after, transient CPU 1826 and 1841 s, since ngspice still loads a resting device.
   * - K14
     - At ff_hot the window of legal data codes (about 52) was narrower than one coarse step
       (about 58 codes), so about one start phase in ten had no tap.
     - blocks prbs and drift_margin at ff_hot
     - A longer fine span and a faster coarse cell, with 8 taps kept: 1.28 µm units instead of
       1.22 µm and a 0.6/1.43 µm coarse cell instead of 0.42/1.0 µm (``doc/notes/sdl-reach.md``).
     - Bench ``sdl_sweep``, ``.ci/run`` on 50a76c0 (extraction): window over coarse step 1.35 at
       ff_hot against the architecture's 1.33 and 4.43 to 7.50 at the other corners (printed, no
       row); row fine_overlap of ``signoff/sdl.toml``, same run: 630 to 2334 ps against −15. Bench
       lane, same run: codes per UI 92.2, 50.6, 56.7 and 170.8. ``benches/blocks/sdl.sp``
       (schematic, outside CI): 1.88 at ff_hot. Logic bench case ``train_worst_ff_hot`` (passed in
       ``.ci/run`` on 50a76c0; figures from ``signoff sim ... logic`` on 0730e49): tap 1, data code
       83.
   * - K15
     - The first CPU table gave the sweep 8 CPU minutes a corner against 24 measured and left out
       decks that the model needs; re-added it came to 260 to 290 CPU minutes.
     - misses the CI budget
     - The table re-based on measured figures; each lever measured before it is counted. The
       sweep parks its master; a 20 ps ceiling (single steps moved by up to 6.4 ps) and shorter
       tap segments (gaps moved by 0.88 ps) failed the 0.1 ps check and were not taken
       (``doc/notes/sdl-sweep-cpu.md``).
     - Not met with the delay lines extracted. CI's log of ``.ci/run`` on 50a76c0: ``sdl_sweep``
       30.0 to 31.6 CPU minutes a corner against 25, lane 18.7 to 21.1 against 20, model 4.4 to 5.7
       against 6, the logic bench with its reset test 187.6 s; the whole run 273.7 CPU minutes and
       66.0 minutes of wall time. Open: ``signoff/pending`` cpu_budget. On the schematic lines
       (``.ci/run`` on 378835c, V1 and V12) every bench was inside its line.
   * - K16
     - The master loop's lag and dither on the 100 ns supply step were left out of the
       sampling-point budget.
     - blocks drift_margin at ss_cold
     - The master steps one unit a clk250 cycle on synchronised votes, with MASTER_HOLD_CYCLES
       after a step; the model carries that loop and both flip points.
     - Row drift_margin, bench model, ``.ci/run`` on 50a76c0 (model): 0.215 UI at ss_cold. The
       master's lag on the 100 ns step at ss_cold, 45.0 and 54.2 ps, and the edge-offset error
       through the step and ramp cases, up to 41.3 ps at ss_cold, against 10 (same run): open,
       ``signoff/pending`` edge_offset_budget. MASTER_HOLD_CYCLES is gone from the RTL; the latency
       and agreement rules of V2 and V9 replaced it.
   * - K17
     - At the end of range the master pins at 255 and the data samplers walk off before
       drift_flag rises.
     - blocks drift_flag and prbs
     - ``master_limit`` stops the data code and raises drift_flag.
     - Logic bench cases ``master_limit`` and ``drift_beyond_range`` on ff_hot figures (passed in
       ``.ci/run`` on 50a76c0; figures from ``signoff sim ... logic`` on 0730e49): ``drift_flag``,
       and ``master_limit`` with the data code held.
   * - K18
     - The master moved the edge code on words without transitions.
     - eases the specification
     - The master counts votes only on words with valid transitions.
     - Logic bench case ``transitionless_hold`` (passed in ``.ci/run`` on 50a76c0; figures from
       ``signoff sim ... logic`` on 0730e49): all three codes held over 64 words of zeros.

Found by the limits at every corner
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K19
     - rx_mismatch ran at tt only; on 77b8637 ss_cold and ss_hot gave 28.33 and 27.54 ps.
     - blocks rx_mismatch
     - Wider pair, more bias, standard-threshold diodes (``rx-mismatch-slow-corners.md``).
     - Row rx_mismatch, ``.ci/run`` on b49faed: 20.44 ps worst, four corners.

Review of the logic as built
----------------------------

The logic as built differs from the plan in ten points (an eight-entry FIFO, ``therm_m`` on
clk250, a hold of MASTER_HOLD_CYCLES after each master step, the edge code a unit a word, the
master lock's length, the sweep's choice of the lowest centre, word alignment on a fixed word,
``pg_rst`` gated by ``rd_en``, the loop gains and the time-out). The specification, the plan and a
list of those changes with the register map were read by a reviewer who had no part in the design,
with hand arithmetic and small loop models of the reviewer's own and no simulation of the project.
The eight-entry FIFO (1 ns of drift against 32 ns), the master's slower slew (2.2 to 2.5 codes of
master error on the ss_cold step against 1.3 to 1.5 with one unit a cycle, 3 ps or less at the
sampling point), the edge code's unit a word (its target moves at most 0.92 code a word), the
alignment word (no rotation aliases it below the true offset), the lock length and the idle drift
were found sound. The findings:

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A master lock that starts at code 0 sits on the detectors' other flip point, zero delay
       behind ``outd``, where a late-side offset of a few ps would hold it at 0 and end training in
       cal_fail.
     - blocks training
     - The master starts from MASTER_START = 40 (118 ps at ff_hot, 424 ps at ss_cold), HOME
       returns it there, and LOCK ends at the zone between the flip points (a zero or reversed
       settled vote) rather than waiting for both signs (V10), with N inside the bounds register.
     - Logic bench cases ``train_worst_tt``, ``train_worst_ff_hot``, ``train_worst_ss_cold``,
       ``train_wide_zone_ff_hot``, ``train_overlap_zone_ff_hot`` and ``train_wide_zone_ss_cold``
       (passed in ``.ci/run`` on 50a76c0; figures from ``signoff sim ... logic`` on 0730e49): all
       trained, N within 2 of the link's with the flip points moved 17, −10 and 10 ps each way.
       Bench lane, ``.ci/run`` on 50a76c0: the logic trained on the model at every corner in 5083 to
       11 100 words.
   * - G2
     - With about 200 ps unmatched, the 100 ns step at ss_cold moves the sampling point 33 to 40
       ps in 6.25 words; the loop slews at most 0.5 code a word ((16·16 + 256)/1024), and a loop
       delay of about 5 words leaves 29 to 41 ps of lag (53 ps on the worst seed) against the
       25 ps budget line.
     - budget of drift_margin
     - A feed-forward of the data code from the master's N, or the budget stated again with the
       eye it needs (about 0.86 UI at the samplers at ss_cold).
     - Not met, and held under no ``signoff/pending`` key. Bench model, ``.ci/run`` on 50a76c0
       (model): the data code's lag on the 100 ns step at ss_cold as a 24-word mean, 42.0 ps up and
       33.5 ps down, against the 25 ps line (printed, gated by no row). Logic bench case
       ``supply_step_ss_cold`` (passed in ``.ci/run`` on 50a76c0) prints the lag through the RTL: 19
       and 14 ps in the whole bench on 0730e49, 42 and 43 ps run alone on 4c45ebf. No feed-forward
       is built. The dither: open, ``signoff/pending`` loop_dither.
   * - G3
     - TRACK_KI = 1 winds the integrator up on the fractional residual, so the data code hunts by
       ±2 codes at ss_cold, 24 to 26 ps peak against the 15 ps of dither in the budget.
     - budget of drift_margin
     - The integrator added into the phase scaled by 1/4, which leaves 0.06 code a word for drift.
     - Built: TRACK_INTEG_SHIFT = 2 in ``rtl/dqslice_params.svh``. Logic bench case
       ``steady_spread_ss_cold`` (passed in ``.ci/run`` on 50a76c0; figures from ``signoff sim ...
       logic`` on 0730e49): 5.9 ps peak off its mean over 2373 words, 27.0 ps before the shift.
       Bench model, ``.ci/run`` on 50a76c0 (model): the data code spreads over 2, 1, 1 and 2 codes
       (10.9, 9.9, 8.8 and 5.9 ps from lowest to highest) in 6000 steady words at tt, ss_cold,
       ss_hot and ff_hot; the budget's 15 ps is a distance from the sampling point, which the model
       does not print. Open: ``signoff/pending`` loop_dither.
   * - G4
     - The last word of a burst is counted after the strobe has stopped, so the master votes on
       frozen detector flops and takes one or two stale steps, and the edge code follows into the
       idle; with one-word bursts the master never votes, and the first-word blank guards nothing
       because the preamble has refreshed the flops.
     - blocks the idle rule, drift_margin with short bursts
     - Master votes only while the synchronised write pointer still moves; the first-word blank
       dropped; the edge code stepped only on words with transitions.
     - Built with V4: the count window closes without a byte and votes count only while the write
       pointer moves. Logic bench case ``short_bursts_ramp_ss_cold`` (passed in ``.ci/run`` on
       50a76c0; figures from ``signoff sim ... logic`` on 0730e49): master 71 to 72, edge offset
       error at most 4.6 ps and lock error at most 18.1 ps. The first-word blank was kept:
       MASTER_BLANK_WORDS = 1 in ``rtl/dqslice_params.svh``, used by ``rtl/dqslice_rx_gearbox.sv``.
   * - G5
     - ``pg_rst`` is a register gated by ``rd_en``; when ``rd_en`` rises on the edge that sets the
       register the pulse is a runt of about 2.6 ns, which can reset one divider and not the other.
       Gaps with ``rd_en`` low under about 7 words get no pulse, so a lost pulse is not cleared and
       a sweep stalls.
     - blocks prbs and training
     - A plain register output, ending one word after ``rd_en`` rises (still 6 words before the
       first strobe edge), and the controller's smallest gap stated.
     - Built: ``pg_rst`` a plain register. Logic bench case ``pg_rst_gaps`` (passed in ``.ci/run``
       on 50a76c0; figures from ``signoff sim ... logic`` on 0730e49): ``rd_en`` low 1 to 16 words,
       shortest pulse 16 000 ps, no runt; no pulse at 5 words or fewer, one word at 6, the whole
       pulse at 7 or more. The register map states the smallest gap.
   * - G6
     - At ss_cold the sweep runs 8 taps of about 218 codes, 1744 steps of at least 5 words; with
       4-word bursts and 15 to 30-word gaps training takes 34 700 to 77 000 words against the
       40 000-word time-out.
     - false cal_fail under short training bursts
     - Stop after the first tap with a centre and its neighbour (for the coarse step), and state
       the training traffic.
     - Built: SWEEP_TIMEOUT_WORDS = 120 000. Logic bench case ``train_short_bursts_ss_cold`` (passed
       in ``.ci/run`` on 50a76c0; figures from ``signoff sim ... logic`` on 0730e49): 4-word bursts
       with 30-word gaps trained in 92 400 words.
   * - G7
     - At ff_hot the window leaves the master 14 codes of room; a speed-up α moves it by
       α·(N + unmatched codes), about 245α, so it pins at 255 above about 6% and raises
       master_limit and drift_flag on drift inside the specification.
     - false drift_flag at ff_hot
     - The master's room sized for N's drift, which needs a smaller N at ff_hot.
     - Logic bench case ``master_room_ff_hot`` (passed in ``.ci/run`` on 50a76c0; figures from
       ``signoff sim ... logic`` on 0730e49): both ff_hot drift points lower N (145.0 and 141.9
       against 153.4) and leave the master 22 and 23 codes of room, no master_limit. The case runs
       on the logic bench's committed schematic figures; the extracted ff_hot figures were not run
       through it.

Review of the loop
------------------

The logic, the model, the logic bench and the lane on the logic's codes were read as a design
review with the pending list, the datasheet and the configuration, and the benches' cost was
measured on both builds of ngspice. V9 to V13 came from a fresh reading of the changed plan by
hand arithmetic and were fixed in the plan before the work was built on it. Each run named below
says whether it simulated the model, the schematic or the extraction; "fast build" marks the
faster ngspice of a working shell, "stock build" the one CI runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - CI's stock ngspice costs about four times what a working shell shows (the ss_hot lane deck
       1148 CPU s and 5.3 GB against 328 s and 0.62 GB), and CI took 97 of its 120 minutes before
       the extracted sdl and the flow. The sdl holds 4348 of the lane's 6366 MOSFETs, 1276 of them
       in the DQ copy's two sections that never run, and the sweep kept every node.
     - blocks landing
     - The DQ line is its own one-section cell ``sdl_dq`` from the strobe line's sub-circuits
       (812 MOSFETs against 2174; the lane 5002 against 6366). The sweep gives its saves after
       every reset and the sdl block deck saves only what it measures. The lane skips the
       model's drift decks. Budget figures come from the stock build only. Fewer, larger units
       are chosen on paper and in emulation but not built (V11).
     - Built: ``sdl_dq``, the sweep's save list after every reset, the sdl deck's saves.
       ``sdl_dq.sp`` (``python3 -m outdrift.sdldq``): on the schematic within 0.031 ps at taps 0 and
       7, codes 0, 128 and 255, both edges, four corners (fast build, d289466); on the extraction
       2.10 ps at tt against 2, the other corners not run (stock build, 69b676e): open,
       ``signoff/pending`` dq_line_match and sdl_dq_row. CI's log of ``.ci/run`` on 50a76c0
       (extraction, stock build): lane 1121 to 1266 CPU s and 4164 MB, ``sdl_sweep`` 1800 to 1895
       CPU s and 1755 MB, model 262 to 344 CPU s and 1136 MB a corner, 66.0 minutes of wall time:
       open, ``signoff/pending`` cpu_budget. Fewer, larger units: open, ``signoff/pending``
       sdl_fine_units.
   * - V2
     - A master step at clk250 edge t reaches the code lines at t+1 and the synchronised detectors
       at t+4, while a hold of two cycles lets a vote count at t+3, so the master settled over
       98 to 101 around a flip at 100.
     - blocks drift_margin budget
     - The master's thermometer register decodes the next code, so the path is four cycles
       (MASTER_LATENCY_CYCLES). A vote taken with no step in flight is settled and steps the code;
       the model's master follows the same rule from the same parameters.
     - ``tests/test_rtl_units.py`` ``test_master_loop_latency_zone_home_clamp_and_limit`` checks the
       RTL master against ``model.loop.MasterLoop`` cycle by cycle (99 to 100 around a flip at 100;
       in ``make test`` of ``.ci/run`` on 50a76c0). Logic bench cases ``master_span_tt`` (152 to
       153) and ``master_span_ss_cold`` (72), passed in ``.ci/run`` on 50a76c0; figures from
       ``signoff sim ... logic`` on 0730e49.
   * - V3
     - A retrain from idle leaves the master more than two UI above data code 0, and the periodic
       detector locks it a strobe period late (N = 143 at ss_cold, 253 at tt).
     - blocks training
     - HOME returns the master to MASTER_START (40) and the edge offset to 20; the logic bench's
       detectors read the link's table at every master code, so they repeat every strobe period.
     - Logic bench cases ``retrain_idle_tt`` (master 177 against two UI of 169.9, retrained to N 87
       against 85.0) and ``retrain_idle_ss_cold`` (103 against 94.2, N 49 against 47.1), passed in
       ``.ci/run`` on 50a76c0; figures from ``signoff sim ... logic`` on 0730e49.
   * - V4
     - Short bursts with long gaps walk the master by about three codes a burst on the detectors'
       stale state after the strobe stops (edge offset error 30 ps, lock error 50 ps).
     - blocks the edge-offset budget
     - The gearbox's count window closes on the first cycle without a byte, and votes count only
       while the receive FIFO's write pointer moves.
     - Logic bench case ``short_bursts_ramp_ss_cold`` (passed in ``.ci/run`` on 50a76c0; figures
       from ``signoff sim ... logic`` on 0730e49): 3-word bursts, 60-word gaps, under the ramp:
       master 71 to 72, edge offset error at most 4.6 ps, lock error at most 18.1 ps.
   * - V5
     - The model scaled VDDQ with VDD but kept the corner's pad crossings, so the 5% step of both
       supplies was a VDD step alone.
     - eases the supply-step case
     - The deck ``model_link_drift`` runs drivers, lines, pads and receivers at every drift point
       with VDDQ and VREF stepping with VDD, and the model applies the pad crossing, receiver and
       pad level shifts to DQ and DQS.
     - Bench model, ``.ci/run`` on 50a76c0 (model): the step cases print ``*_pad_shift_ps`` and
       ``*_rx_shift_ps`` (ss_cold up −13.4 and −23.8 ps, tt down +10.3 and +14.3 ps); row
       drift_margin 0.355, 0.215, 0.258 and 0.289 UI at tt, ss_cold, ss_hot and ff_hot.
       ``tests/test_model_link.py`` ``test_vddq_moves_the_pad_crossings_of_both_lanes`` (in ``make
       test`` of that run).
   * - V6
     - With the phase generator fault planted, the DQ path deck lost receiver crossings at the slow
       corners and the model bench stopped, so signoff saw no row go from pass to fail.
     - blocks a fault
     - A transition that never crosses at dq − dqb is a lost edge of its class: its errors are
       counted and the decisions beside it get no margin. A training that ends in cal_fail gives
       the rows of a shut eye. Only a failed simulation stops the bench.
     - Fault ``model_phgen_copy`` on row drift_margin: the faults check of ``.ci/run`` on 50a76c0
       passed, 3 of 3 (the datasheet records no per-corner figures of that run); in ``.ci/run`` on a
       fresh clone of 86f3757 it gave 0.111, 0, 0 and 0.154 UI at tt, ss_cold, ss_hot and ff_hot,
       training ending in ``cal_fail`` at both slow corners. On 378835c the bench still stopped at
       tt and ss_cold; both now read as a distorted eye (``doc/notes/model-closed-eye.md``).
   * - V7
     - The bathtub plot gave 0.280 UI at ss_cold at the model's centre codes while the row gave
       0.225 UI at the trained codes.
     - minor
     - The model bench writes its bathtub at the trained codes into its run folder and the plot
       draws that.
     - Row ber_margin (stretch), bench model, ``.ci/run`` on 50a76c0 (model): 0.345, 0.235, 0.320
       and 0.230 UI, missed at ss_cold and ff_hot: open, ``signoff/pending`` ber_margin.
       ``doc/plots/bathtub.png`` is drawn from the model bench's ``bathtub.json`` at the trained
       codes of ``.ci/run`` on 378835c (legend 0.385 UI at tt and 0.285 UI at ss_cold, that run's
       ber_margin) and was not drawn again from 50a76c0.
   * - V8
     - A reset while the strobe runs clears every code line at once and its release switches 40
       master and 20 edge lines in one cycle.
     - blocks prbs after reset
     - Reset is applied and released only while the strobe is idle, and the register map says so.
     - Logic bench case ``reset_in_gap`` (passed in ``.ci/run`` on 50a76c0; figures from ``signoff
       sim ... logic`` on 0730e49): the next burst delivered whole, then trained again and clean.
       The register map states the rule.
   * - V9
     - A master that waits for every step slews a code in five cycles, 2 to 5 codes behind N's move
       of 7 to 9 codes in the 100 ns supply edge at ss_cold.
     - blocks drift_margin at ss_cold
     - A second step may be in flight only while the last three settled votes and the present vote
       agree.
     - Built: MASTER_AGREE_VOTES = 3. Logic bench case ``supply_step_ss_cold`` (passed in
       ``.ci/run`` on 50a76c0; figures from ``signoff sim ... logic`` on 0730e49): master within a
       code of its zone, no word error; its edge offset error, 20.5 and 35.1 ps against 10 (30.1 and
       19.1 ps run alone on 4c45ebf), is a listed budget miss. Bench model, same run: the master's
       lag on the step at ss_cold 45.0 and 54.2 ps against 10. Open: ``signoff/pending``
       edge_offset_budget.
   * - V10
     - LOCK that waits for votes of both signs hangs in the zone between the flip points, and
       bounds of 40 to 170 refuse N = 33 to 38 while passing the three-UI alias.
     - blocks training
     - LOCK ends on the first settled vote that is zero or reversed; N is accepted between the
       bounds register's 32 and 227.
     - Logic bench cases ``train_wide_zone_ff_hot``, ``train_overlap_zone_ff_hot`` and
       ``train_wide_zone_ss_cold`` (flip points moved 17, −10 and 10 ps each way; all trained, N
       within 2 of the link's) and the retrain cases, passed in ``.ci/run`` on 50a76c0; figures from
       ``signoff sim ... logic`` on 0730e49. MIN_PER_UI = 32 and MAX_PER_UI = 227 in
       ``rtl/dqslice_params.svh``.
   * - V11
     - Larger units make a step the difference of two nodes' sensitivities: with one odd unit and
       the measured spread the step reaches about 15.5 ps at ss_cold and falls below zero at
       ff_hot.
     - blocks delay_step
     - Units of two codes with two odd units, chosen from the measured spread and an emulation on
       the present cell (``doc/notes/sdl-fine-units.md``): 126 doubles, odd units on nodes 63 and
       64, 130 lines a section, 750 fewer MOSFETs in the strobe line. The fresh reading of that
       plan (U1 to U6 below) found faults to settle first, so the present units stay.
     - Not built and not run on the sweep: open, ``signoff/pending`` sdl_fine_units. Emulation only
       (one section at static codes on the present cell, schematic, fast build, 978bab0): steps at a
       2 ps ceiling 9.16 to 11.93 ps at ss_cold and 7.02 to 12.44 ps at ss_hot, all 255 at ff_hot
       2.57 to 4.24 ps at 10 ps; up to 13.41 ps at ss_cold on the sweep's 10 ps ceiling.
   * - V12
     - The first rebased CPU table counted a parked master that the sweep already had and left out
       the model-row fault's four corners.
     - misses the CI budget
     - The table rebased to lane 20, model 6 and sweep 25 CPU minutes a corner, 290 in all, with
       50 minutes of wall time the aim and 60 the hard line; the bench count from measured peaks.
     - Not met with the delay lines extracted: ``.ci/run`` on 50a76c0 took 66.0 minutes of wall time
       against the 50 aimed at and the 60-minute hard line, and 273.7 CPU minutes against the
       table's 290, five benches at once; every bench's CPU and peak memory in its log (the
       datasheet's Run times). Open: ``signoff/pending`` cpu_budget. On the schematic lines
       ``.ci/run`` on 378835c took 42.6 minutes and 179.6 CPU minutes.
   * - V13
     - With the edge code stepping only on counted words, a data-code ramp across a gap leaves the
       edge code outside deser's window (an override of 40 codes in idle left it −16.5 codes
       off).
     - blocks training and overrides
     - The edge code is the data code plus an offset; every data move carries it in the same word
       and only the offset waits for counted words.
     - Logic bench case ``override_in_idle`` (passed in ``.ci/run`` on 50a76c0; figures from
       ``signoff sim ... logic`` on 0730e49): 40 codes in idle with edge minus data unchanged every
       word.
   * - V14
     - Block-figure decks started in one run folder rewrote its ``.spiceinit`` before each run, and
       a run that read it truncated lost the compatibility mode (VREF 0.3 mV off, codes one off,
       the eye 0.823 instead of 0.827 UI at ss_hot).
     - blocks reproducible figures
     - The folder's ``.spiceinit`` is written only when it differs, as a whole new file, and every
       run's log must show the ``hs`` and ``a`` modes or the run fails.
     - ``tests/test_spice_runs.py`` (in ``make test`` of ``.ci/run`` on 50a76c0): two and eight runs
       started at once in one folder, ten rounds each, all in the mode, and a log without the mode
       fails (the old write failed the eight-run case in 3 of 20 rounds). The lane at tt gave the
       same figures in two runs (fast build, 008eace and 14d580b, schematic).

Review of fine units of two codes
---------------------------------

The scheme of V11 was read by a reviewer who had no part in it and got only the specification and
the changed plan paragraph; no simulation was run for the review. The decode was walked through
all 256 codes; codes 0 to 255 give exactly ``code`` squares, at most four squares a node, and each
step changes one line, or two of one polarity from an odd to an even code. The findings stand
against the build, which has not started.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Code 129 to 130 at ss_cold with DQS running: odd unit 63 turns off and the double on node 1
       turns on in one register update, so an edge between node 1 and node 63 sees neither, and
       successive edges see codes 129, 128 and 130, a jump of 23.9 ps (24.9 at ss_hot).
     - medium: one code a word no longer holds at the line's output
     - The model and the loop analysis carry a −1/+2 code excursion on every odd-to-even update,
       and the flow bounds the skew between the paired lines.
     - Not run: the scheme is not built. Open: ``signoff/pending`` sdl_fine_units. Its build must
       carry one section at ss_cold and ss_hot with the logic's output cell driving the lines,
       updates 129↔130, 1↔2 and 251↔252 at eight phases against DQS.
   * - U2
     - Codes 253 to 255 are not written as a decode; extending the pattern gives a step of zero or
       below from 253 to 254 and two squares (up to 21.1 ps at ss_cold) from 254 to 255.
     - high if built that way
     - The decode as a table: D_j = code ≥ 2j; O63 = code mod 4 = 1 or code ≥ 253; O64 = code mod
       4 = 3 and code ≤ 251; S64 = code ≥ 254; S63 = code = 255.
     - Not run: the scheme is not built. Open: ``signoff/pending`` sdl_fine_units. Its build must
       carry a decode test over all 256 codes (squares equal the code, at most four a node, lines
       changed per step), with a garbled input that fails.
   * - U3
     - Rising and falling edges do not see the same added delay: at codes 2, 6, …, 250 a whole
       double is unpaired, twice the one-unit scheme's rise-fall, and a half-UI count shifts with
       its base code modulo 4.
     - low to medium: sampling margin and the edge tap
     - The plan's text corrected; the sweep reports rise and fall per code and the model takes
       per-edge tables.
     - Not run: the scheme is not built. Open: ``signoff/pending`` sdl_fine_units. Its build must
       carry rise and fall at codes 0 to 4 and 248 to 252 at ss_hot and ss_cold.
   * - U4
     - On the sweep's 10 ps time-step ceiling the scheme reads 13.41 ps at ss_cold, over the 13 ps
       line, while a 2 ps ceiling gives 11.93; the sweep cannot show the target as it stands.
     - medium: blocks showing 13 ps at ss_cold
     - The ceiling set by a convergence run, then all 255 steps on both edges at every corner.
     - Not run: the scheme is not built. Open: ``signoff/pending`` sdl_fine_units. Its build must
       carry a known-answer test of the step measurement on the sweep's grid.
   * - U5
     - Every step of the scheme passes through nodes 63 and 64, and node 64 is the section's
       output, whose next stage differs between sections, so steps alternate by about ±0.8 ps at
       ff_hot.
     - low to medium: step pattern in the delay per code
     - An identical output stage for every section, or the odd units on interior nodes.
     - Not run: the scheme is not built. Open: ``signoff/pending`` sdl_fine_units. Its build must
       carry each section swept with its own downstream load at ff_hot and ss_cold.
   * - U6
     - A double switching onto an empty node resting high pulls it through a switch and short of
       twice the unit's width while the line passes mid-rail; the dip grows with the line's edge.
     - unknown until measured
     - The dip measured with the logic's output cell and route driving the line.
     - Not run: the scheme is not built. Open: ``signoff/pending`` sdl_fine_units. Its build must
       carry codes 1→2, 61→62, 123→124 and 129→130 at ss_cold and ss_hot, the node's lowest voltage
       against the next stage's threshold and the edge count at the phase generator.
