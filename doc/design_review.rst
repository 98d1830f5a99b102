Design review
=============

The plan was read against the specification for faults that can be shown with a concrete case:
headroom, range, stability and start-up at the worst corner, the logic's sequences and the CPU time
of the longest run. Its figures came from the kit's Liberty tables, model files and hand
calculation; no circuit was simulated for the review. Each finding that held is listed with the fix
now in the architecture and the run that covers it. "Later" marks a test whose part is not built
yet; those parts stand in ``signoff/pending``.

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
     - Built: both sdl instances and the matched DQ path in ``phgen`` are in the lane. Row
       drift_margin on the model's step cases, 0.293 UI at ss_cold (``signoff sim ... model`` at the four corners on commit 3d2bfe1, outside CI); row model_agreement
       (bench ``lane``).
   * - R2
     - Delay per fF spreads 1.9 to 2.5 times from ff_hot to ss_cold and the MIM unit 1.35 to 1.6
       times, so a 5.5 ps step at ff_hot is 17 to 24 ps at ss_cold, over the 15 ps row.
     - blocks delay_step or delay_range
     - 8-bit fine codes with 255 units a section, about 13 ps per code at ss_cold and 3.7 ps at
       ff_hot.
     - Built: 255-unit sections in ``cells/sdl.spice``. Later: rows delay_step and delay_range
       (bench sdl_sweep).
   * - R3
     - The delay per code falls 12 to 18% over temperature at ss and moves about 20% on a supply
       step, so a half-UI offset fixed at training leaves the data sampler 30 to 45 ps off centre.
     - blocks drift_margin
     - A master fine section locked one UI after the data section gives the codes per UI
       continuously; the edge offset is half of it.
     - Row drift_margin on the ramp and step cases of the model, 0.293 to 0.364 UI (``signoff sim ... model`` at the four corners on commit 3d2bfe1, outside CI);
       the logic bench's master loop under 20% more delay per code (master minus data 70.3
       against 70.8 codes, ``python3 -m outdrift.logicbench`` on commit 11c082b).
   * - R4
     - After a burst, the rx gearbox repeats the held byte, which has transitions, so each word
       votes one way and the code runs off by about 98 codes in a 100 µs idle.
     - blocks idle_burst
     - A toggle bit per byte in deser; only bytes whose toggle moved are kept; sixteen clk250
       cycles without a new byte mean idle.
     - Row idle_burst, 0 errors at every corner (``signoff sim ... model`` at the four corners on commit 3d2bfe1, outside CI); the logic bench's idle case, all three
       codes bit-identical over 6250 idle words (``python3 -m outdrift.logicbench`` on commit 11c082b).
   * - R5
     - The sampling clocks trail their DQS edge by 0.8 to 1.3 ns, so a burst that opens on its first
       DQS edge loses its first bits.
     - blocks idle_burst
     - Eight-edge preamble with DQ low, eight-edge postamble, bursts of a multiple of eight bits.
     - Built: the lane bench and the logic bench send that burst format. Row idle_burst at
       every corner (``signoff sim ... model`` at the four corners on commit 3d2bfe1, outside CI).
   * - R6
     - A fine span of 616 ps at ff_hot holds a 400 ps eye only for 43% of start phases. Switching a
       coarse tap on a running clock can cut a pulse, and switching many units at once can add an
       edge.
     - blocks prbs at ff_hot
     - The coarse tap is the sweep's outer loop and moves only while DQS is idle, with the phase
       generator reset in the same gap; fine codes move one unit per word in hardware.
     - Row prbs at ff_hot on the codes that the logic found on the model (bench ``lane``); the
       logic bench's training from the worst start phase on tt, ff_hot and ss_cold figures and its
       override ramp, one unit a word (``python3 -m outdrift.logicbench`` on commit 11c082b).
   * - R7
     - Units that all load one polarity give 14 ps per code on one edge and 10 ps on the other at
       ss_cold, 120 ps of DQS duty error at code 30.
     - blocks drift_margin
     - Consecutive units sit on nodes of opposite polarity.
     - Built: alternating units in ``cells/sdl.spice``, rise-fall difference printed by
       ``benches/blocks/sdl.sp``; sdl_sweep's rise-fall difference at every corner (CI); the model
       takes rising and falling delay per code from its sdl deck.
   * - R8
     - The untrimmed driver (31 to 64 Ω) and ODT move the mid-swing from 0.124 to 0.167 V, so a
       fixed VDDQ/4 reference sits up to 25 mV off and narrows the eye at ss_hot.
     - blocks eye_width
     - The bench sets VREF to each corner's measured mid-swing, scaled with VDDQ. The receiver is
       specified by bandwidth. Each ODT head has at least 40 contacts.
     - Built: the lane bench measures the mid-swing at its corner. Later: rows eye_height and
       eye_width at ss_cold and ss_hot.
   * - R9
     - Full delay tables at five points cost about 11 CPU minutes a corner, and faults that rerun
       the lane at four corners take over 40 minutes on 8 cores.
     - misses the CI target
     - Lean block measurements, parallel model cases, faults on short benches.
     - The CI log's wall time per bench, recorded in the datasheet.
   * - R10
     - Choosing the clk250 edge leaves 1 ns of margin, not 2 ns, and eight staggered sampler
       outputs leave one 250 ps slot for all sixteen bits.
     - minor
     - The plan states 1 ns, and deser retimes in two steps.
     - Built: two-step retime in ``cells/deser.spice``. Row prbs at ff_hot (bench ``lane``); the
       logic bench's rclk swept over a whole period against clk250 with deser's outputs at 300 and
       550 ps, every burst right (``python3 -m outdrift.logicbench`` on commit 11c082b).

Second review
-------------

A second reading of the plan and the specification gave three more cases. Each held for the plan.
None of the parts involved is built yet, so each case stands in ``signoff/pending`` with the rule
that its part must follow.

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
     - Built: an eight-entry FIFO written on rclk's fall (``rtl/dqslice_rx_fifo.sv``). The logic
       bench's rclk phase sweep and its supply step and ramp with no word error (``python3 -m outdrift.logicbench`` on commit 11c082b); the
       model's drift cases.
   * - S2
     - The gearbox keeps preamble and postamble bytes, so a one-word burst gives six bytes and the
       next burst is packed across word boundaries. A self-synchronising PRBS checker still counts
       no errors.
     - blocks idle_burst
     - Word assembly restarts at the first byte after idle, preamble and postamble are dropped, a
       word-valid output is added, and idle_burst compares rx_word with the words sent.
     - Built: ``rtl/dqslice_rx_gearbox.sv`` with ``rx_valid``. The logic bench's one-word
       bursts at the trained offset and at offsets 9 and 16, every word right (``python3 -m outdrift.logicbench`` on commit 11c082b).
   * - S3
     - The eye rows bind on the extracted lane, but the lane bench would run the schematic sdl, and
       both eye figures are taken before the sdl, so they would pass and be reported as extracted.
     - blocks eye_height and eye_width as stated
     - The extracted sdl netlist is used for both instances in the lane bench and in the model's
       sdl measurements, the bench fails when it is missing, and the CPU time is estimated again.
     - Built: both lines drawn (``layout/``), DRC and LVS clean in ``signoff/sdl.toml``; the
       models configuration gives both their ``layout`` key, so the lane, the model and the sweep
       simulate Magic's extraction, and ``outdrift/drawn.py`` stops the lane and the model when a
       drawn cell comes as its schematic (``tests/test_drawn.py``). Run: ``.ci/run`` on a fresh
       clone of 50a76c0, the lane at all four corners on the extraction, eye height 172.5 and 164.9 mV and
       eye width 0.861 and 0.827 UI at ss_cold and ss_hot; the CPU time of the lane and sweep was measured again
       (pending item cpu_budget).

Review of the first lane
------------------------

The first lane was read as a design review: every cell netlist, the lane bench, the block decks,
the datasheet and the design notes, with the lane's waveforms measured again by independent code.
Each finding below gives its failing case, the fix now built or the reason it is not, and the run
that covers it. "Later" marks a part that is not built yet and stands in ``signoff/pending``.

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
     - Block decks ``rx.sp``, ``sdl.sp``, ``phgen.sp`` and ``dqpath.sp`` at four corners; the
       lane's sampler eye and crossing spread; row prbs at every corner (CI, bench ``lane``).
   * - L2
     - The lane cost 28 to 34 CPU minutes a corner under SPARSE, a third of it a training burst.
     - blocks CI
     - Every project deck and signoff's headers solve with KLU; the training burst is gone and
       the codes come from short block decks; ``rusage all`` figures are printed.
     - The datasheet's run table, from the CI log.
   * - L3
     - The plan gave 8-bit fine code ports; the cell takes 255 thermometer lines a section.
     - minor
     - The architecture's port tables say that the logic decodes each code to its lines.
     - Built: ``rtl/dqslice_therm.sv`` decodes each code to its lines, registered. The logic
       bench's code-step case, one line a step (``python3 -m outdrift.logicbench`` on commit 11c082b). Later: the flow.
   * - L4
     - ``ser8.spice`` wrote twelve gates out device by device; the sdl deck repeated 255 sources
       a section; ``lane.py`` mixed deck writing, measurements and the lane run.
     - minor
     - ``ser8`` built from small subcircuits (the ser8 deck gives the same figures at four
       corners); thermometer lines from ``benches/lib/therm.spice``, written by its generator;
       the lane split into ``lanedeck.py``, ``blockmeas.py`` and ``lane.py`` (``blockmeas.py`` went
       when the codes came from the logic, whose block figures are the model's).
     - Reading at the next review.
   * - L5
     - The samplers' eye was not measured, so the eye rows hid the errors at ss_cold.
     - blocks prbs
     - The lane prints the eye width of dq − dqb at the samplers, the spread of its crossings
       and the data clocks' offset from its centre.
     - The lane's figures at every corner (CI); later the model at the same point.
   * - L6
     - The phase detector steers nothing yet; every lane's codes come from the bench.
     - blocks the mission
     - The RTL's phase detector and loops, trained on the model in Icarus through cocotb, give
       the codes of the transistor lane at every corner.
     - Bench ``lane`` at every corner on the logic's codes; rows prbs, drift_margin, idle_burst
       and model_agreement; the training trace in the datasheet.
   * - L7
     - An eight-edge postamble left the last five bits inside deser; they would have come out as
       a stale byte of the next burst.
     - blocks idle_burst
     - A 16-edge postamble, worked out from the circuit (``doc/notes/deser-end-of-burst.md``);
       deser's toggle bit ``rtog`` moves on every rclk rise that hands out new samples and stops
       with rclk; the lane compares every bit sent by position and prints bits sent and
       delivered. deser has no reset, so a burst's first word (the previous postamble's samples)
       is marked new too and must be dropped by the logic with the preamble.
     - The deser deck at four corners and six crossed corners (every bit delivered in order);
       the lane's bits sent and delivered (CI); the logic drops that word with the preamble,
       shown by the logic bench's one-word bursts (``python3 -m outdrift.logicbench`` on commit 11c082b).
   * - L8
     - Off units' plates floated, so the first edges after a quiet spell were late or lost.
     - blocks idle_burst and prbs
     - Each unit has a minimum PMOS across it, gated by its own line, so an off unit is shorted
       and holds no charge.
     - The quiet-spell deck ``benches/blocks/sdl_quiet.sp`` at ss_cold: no edge lost, and the
       first edge after 20 ns, 1 µs and 100 µs differs from a settled edge by up to 13 ps alike,
       against the 2 ps aimed at; the ss_hot case was not run (see the datasheet). Row idle_burst
       at every corner (``signoff sim ... model`` at the four corners on commit 3d2bfe1, outside CI), with the first-edge delay that the model's sdl deck measures.
   * - L9
     - The eye budget from pad to samplers did not close at ss_cold.
     - blocks drift_margin at ss_cold
     - The repairs of L1, and the DQ path deck that measures the eye at the receiver output,
       after the DQ sdl and at the samplers.
     - ``dqpath.sp`` at both slow corners on the final cells; the lane's sampler eye (CI). The
       budget is met at ss_cold except after the DQ sdl and missed at ss_hot (see the datasheet).
   * - L10
     - The lane alone would use up the CPU budget.
     - blocks CI
     - KLU, lean block measurements, no training burst; only ``sdl_sweep`` steps every code.
     - The datasheet's run table, from the CI log, with the miss stated.
   * - L11
     - The master code walks during idle, since the flop holds its last sample.
     - blocks idle_burst and drift_margin
     - The master counts votes only on words with transitions, blanked for MASTER_BLANK_WORDS
       after idle, and is clamped between 0.5 and 1.5 times N (``rtl/dqslice_master_loop.sv``).
     - The logic bench's idle case with ``mpd`` held at its last level: all three codes
       bit-identical (``python3 -m outdrift.logicbench`` on commit 11c082b); row idle_burst.

Review of the corners
---------------------

The corners work was read as a design review: every cell netlist, the benches and their
measurement code, the lane deck, the datasheet, the pending list and the plan for the logic and
model; ``.ci/run`` was run again on a clean clone, and the lane's waveforms at all four corners
were measured again by independent code (0 errors in 128 bits at every corner, energy and pad eye
within 0.03 pJ/bit and 0.2 mV of the printed figures). K1 to K7 are repairs of what is built, K8
to K13 rules for what comes next, and K14 to K18 came from a further reading of the changed plan
by hand arithmetic. "Later" marks a part that is not built yet and stands in ``signoff/pending``.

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
     - ``benches/blocks/sdl_mpd.sp`` under the lane's strobe, bisected by ``python3 -m outdrift.mpd``
       at the four corners on the present cells (outside CI): ``mpd_f`` within ±20 ps of one UI at every corner (−10.5 to +7.5 ps),
       ``mpd_r`` 22 to 41 ps early, the summed votes resting 7 to 26 ps before one UI; pending row
       ``mpd_flip_points``. The model's edge-offset error through the step cases, 7.2 to 26.8 ps,
       and row drift_margin (``signoff sim ... model`` at the four corners on commit 3d2bfe1, outside CI).
   * - K2
     - The lane carried none of the route loads that the decks placing its codes had, and the
       master's 20 fF dummy made it lag the data section by 27 to 34 ps more than in the sdl deck.
     - blocks prbs, eye_width, LVS
     - One route table, ``benches/lib/routes.spice``, included by the lane, the block
       measurements and the block decks. The master's dummy stays in the cell as the estimate of
       a drawn copy of the ``outd`` route.
     - The lane at every corner (CI, bench ``lane``); master minus data at equal codes printed by
       ``sdl.sp`` (within 0.03 ps), ``outdrift.mpd`` (within 0.2 ps) and the lane (5.9 to 17.9 ps,
       taken through the block deck's mean step over 85 to 155 codes).
   * - K3
     - deser hands out right bytes only while the edge clocks lie about 0.1 to 1.1 UI after the
       data clocks, read from the netlist; a sweep of the data code alone leaves that window, and
       a pulse lost in one section leaves the dividers a period apart.
     - blocks training and prbs
     - The window is measured; the logic will move the data and edge codes together and pulse
       ``pg_rst`` in every gap.
     - ``python3 -m outdrift.deserwin`` on ``benches/blocks/deser.sp`` at tt: every byte right from
       −50 to 675 ps (−0.10 to 1.35 UI); at the other corners only the 250 ps point was run, so
       pending row ``deser_window`` stands. The logic bench's training from the worst start phase
       and its lost-pulse case, recovered at the next gap's ``pg_rst`` (``python3 -m outdrift.logicbench`` on commit 11c082b).
   * - K4
     - ``sdl_sweep`` took its line schedule from the wrong edge, so each unit turned on about
       160 ps after its own code's rising edge had passed and every rising step was read one code
       late.
     - blocks delay_step
     - Each section's lines are timed from its own first fine node and stage delays for the same
       input edge (396 ps of lead at tt against 899 ps read before); the deck stops when a line
       would switch within 100 ps of its node's crossings, and the post script fails on a first
       rising step that is not positive (``doc/notes/sdl-sweep-schedule.md``).
     - Bench ``sdl_sweep`` in CI (run of 3709c43): first rising steps 5.13 / 8.44 / 7.61 / 4.48 ps (data) and
       5.31 / 8.29 / 7.90 / 3.42 ps (edge) at tt / ss_cold / ss_hot / ff_hot, smallest step 2.09 ps;
       row delay_step in CI; ``tests/test_sweep.py`` (the pilot's lead, including one over half a
       period). Pending row ``sdl_first_code_step`` removed.
   * - K5
     - ``step_max_ps`` left out the edge selector's coarse gaps.
     - blocks delay_step
     - Both sections are measured at code 0 and code 255 at every tap; each selector's gap, tap
       k+1 at code 0 less tap k at code 255, on both edges goes into ``step_max_ps``.
     - Row delay_step in CI (run of 3709c43): every gap negative (largest −709 ps, edge
       section, falling, at ff_hot), since the fine span covers six to nine coarse steps;
       ``tests/test_sweep.py`` (a gap on one selector and one edge only, worst picked in both
       orders).
   * - K6
     - ``rx_pair`` loads each receiver with a stale copy of the sdl input, on one shared pad node.
     - blocks rx_mismatch
     - Each true output drives a copy of the sdl's input inverter (0.6/1.43 µm), held to
       ``cells/sdl.spice`` by a test, and the route ``route_rx_sdl``; each complementary output
       the lane's inverter and the same route. The deck cannot instantiate a part of the sdl,
       since signoff gives it only the cells it instantiates. The shared pad is stated with the
       figure.
     - Row rx_mismatch in CI (run of 3709c43): 21.38 ps worst of 50 samples (outside CI the stale load gave the
       same within 0.01 ps); on separate pads 21.06 ps, so the shared pad costs about 0.3 ps
       (``doc/notes/rx-pair-load.md``). Another draw of 50 reached 29.25 ps: the fixed seeds meet
       the row by 3.6 ps.
   * - K7
     - The measurements made in the sweep's and the receiver pair's control blocks have no tests.
     - minor
     - Both decks write their waveforms and compute nothing; ``outdrift.sweep`` and
       ``outdrift.rxpair``, their post scripts, form the figures and fail on a missing, extra or
       unpaired edge and a garbled table. The quiet-spell deck's first-edge measurement is
       tested in ngspice on edges of known delay.
     - pytest: ``tests/test_sweep.py`` (14 cases), ``tests/test_rxpair.py`` (known rise and fall
       mismatch of unequal size in both orders, sign, factor of two, missing and extra edges),
       ``tests/test_sdl_quiet.py``, and the earlier ``tests/test_mpd.py``,
       ``tests/test_deserwin.py``, ``tests/test_sdl_reach.py``.
   * - K8
     - The planned model needed about 55 CPU minutes a corner and 850 for a whole CI run.
     - blocks landing
     - Block figures from sub-block decks, three drift points, parallel cases; the DQ instance's
       parked sections disabled (K13).
     - The model bench's CPU a corner: 368 to 504 s of ngspice and 8 to 10 minutes in all
       (``signoff sim ... model`` at the four corners on commit 3d2bfe1, outside CI), against 5 minutes; 3.5 to 4.0
       minutes against 6 in ``.ci/run`` on a fresh clone of 378835c.
   * - K9
     - A FIFO written on rclk's rise strands a burst's last byte, which becomes the next burst's
       first byte after idle.
     - blocks idle_burst and prbs
     - The rx gearbox writes on rclk's fall, drops the leftover byte and restarts word assembly
       after every stop, at the trained bit offset; the bench reproduces rclk's schedule and
       deser's output delay.
     - The logic bench's one-word bursts at offsets 9 and 16 (``python3 -m outdrift.logicbench`` on commit 11c082b); row idle_burst.
   * - K10
     - drift_margin would be judged on an eye about 0.08 UI wider than the lane's samplers see.
     - blocks drift_margin
     - The model takes the DQ path's delay after the receiver by run length from a deck on the
       pad waveform; the lane prints the model's eyes beside its own; drift_margin at the
       samplers.
     - The lane's model and transistor eyes at every corner (bench ``lane``); pending row
       ``model_sampler_eye`` where they differ by more than 0.02 UI.
   * - K11
     - At ff_hot the sweep could centre where the master rests at 255 with nothing flagged.
     - blocks drift_margin at ff_hot
     - The sweep centres only on a tap whose centre keeps 14 codes below it and the master
       within 255, taking the lowest such tap and code, or fails calibration; ``master_limit`` in
       the status.
     - The logic bench's training on tt, ff_hot and ss_cold figures from the worst start phase
       (ff_hot: master 233, ``master_limit`` low) and its unreachable-eye case ending in
       ``cal_fail`` (``python3 -m outdrift.logicbench`` on commit 11c082b).
   * - K12
     - Tap changes and ``pg_rst`` land in a gap that the logic cannot see coming.
     - blocks prbs and training
     - The ``rd_en`` burst notice; taps and ``pg_rst`` change only while it is low.
     - The logic bench's bursts announced 0 to 15 words after a tap change (``python3 -m outdrift.logicbench`` on commit 11c082b).
   * - K13
     - The DQ instance's parked edge and master sections toggled with every data edge: about a
       quarter of the lane's active transistors and about 4 mW at tt by estimate.
     - energy and CPU
     - ``en_d``, ``en_e`` and ``en_m`` stop a section's chain while its input gate stays on the
       tap; the DQ instance runs its data section only.
     - The lane at tt outside CI, same burst and codes: 20.66 pJ/bit before the enables and 18.51
       after; its transient CPU did not fall (1826 and 1841 s, 39750 and 39593 iterations),
       because ngspice still loads a resting device at every time point
       (``doc/notes/lane-routes-cpu.md``). The lane's energy in CI at tt.
   * - K14
     - At ff_hot the window of legal data codes (about 52) was narrower than one coarse step
       (about 58 codes), so about one start phase in ten had no tap.
     - blocks prbs and drift_margin at ff_hot
     - A longer fine span and a faster coarse cell, with 8 taps kept: 1.28 µm units instead of
       1.22 µm and a 0.6/1.43 µm coarse cell instead of 0.42/1.0 µm (``doc/notes/sdl-reach.md``).
     - ``benches/blocks/sdl.sp`` prints N, the window and the coarse step in codes: the window is
       1.88 times the coarse step at ff_hot (76 against 41 codes) and 5.1 to 9.0 times at the
       other corners (outside CI, units and coarse cell of the present cells). The lane prints
       its codes per UI at every corner (CI). The logic bench's training on ff_hot figures from
       the worst start phase, tap 1 and data code 83 (``python3 -m outdrift.logicbench`` on commit 11c082b).
   * - K15
     - The first CPU table gave the sweep 8 CPU minutes a corner against 24 measured and left out
       decks that the model needs; re-added it came to 260 to 290 CPU minutes.
     - misses the CI budget
     - The table re-based on measured figures; each lever measured before it is counted. The
       sweep parks its master; a 20 ps ceiling (single steps moved by up to 6.4 ps) and shorter
       tap segments (gaps moved by 0.88 ps) failed the 0.1 ps check and were not taken
       (``doc/notes/sdl-sweep-cpu.md``).
     - Every bench's CPU from the CI log in the datasheet (``.ci/run`` prints each run's
       ``cpu_s``). CI's run of 3709c43: the sweep 43 to 44 CPU minutes a corner against 12, the
       lane 31 to 34 against 17, the whole run 314 CPU minutes and 80 minutes of wall time. Met
       after the review of the loop (V1, V12). The model bench's CPU, 8 to 10 minutes a corner, and the logic
       bench's, 155 s, are in the datasheet.
   * - K16
     - The master loop's lag and dither on the 100 ns supply step were left out of the
       sampling-point budget.
     - blocks drift_margin at ss_cold
     - The master steps one unit a clk250 cycle on synchronised votes, with MASTER_HOLD_CYCLES
       after a step; the model carries that loop and both flip points.
     - Row drift_margin on the step cases, 0.293 UI at ss_cold; the model's edge-offset error,
       26.8 ps at ss_cold against the 10 ps budget (``signoff sim ... model`` at the four corners on commit 3d2bfe1, outside CI); pending row ``edge_offset_budget``.
   * - K17
     - At the end of range the master pins at 255 and the data samplers walk off before
       drift_flag rises.
     - blocks drift_flag and prbs
     - ``master_limit`` stops the data code and raises drift_flag.
     - The logic bench's master-limit and drift-beyond-range cases on ff_hot figures (``python3 -m outdrift.logicbench`` on commit 11c082b).
   * - K18
     - The master moved the edge code on words without transitions.
     - eases the specification
     - The master counts votes only on words with valid transitions.
     - The logic bench's transitionless-words case, all three codes held (``python3 -m outdrift.logicbench`` on commit 11c082b).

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
     - The logic bench's training from reset at tt, ff_hot and ss_cold figures, and
       ``train_wide_zone_ff_hot``, ``train_overlap_zone_ff_hot`` and ``train_wide_zone_ss_cold``
       with the flip points moved 17, −10 and 10 ps each way: all trained, N within 2 of the
       link's (logic bench on 0730e49).
   * - G2
     - With about 200 ps unmatched, the 100 ns step at ss_cold moves the sampling point 33 to 40
       ps in 6.25 words; the loop slews at most 0.5 code a word ((16·16 + 256)/1024), and a loop
       delay of about 5 words leaves 29 to 41 ps of lag (53 ps on the worst seed) against the
       25 ps budget line.
     - budget of drift_margin
     - A feed-forward of the data code from the master's N, or the budget stated again with the
       eye it needs (about 0.86 UI at the samplers at ss_cold).
     - The logic bench's ``supply_step_ss_cold`` prints the data code's lag off a straight move
       (4.5 and 4.1 codes, 42 and 43 ps, when run alone on 4c45ebf; 19 and 14 ps in the whole
       bench on 0730e49) and the model prints ``step_*_lag_ps`` (``.ci/run`` on a fresh clone of
       378835c: 18.3 and 20.7 ps at ss_cold as a 24-word mean, inside the 25 ps line; 36.4 and
       38.7 ps raw, with the dither). No feed-forward is built. The dither stands in pending row
       ``loop_dither``.
   * - G3
     - TRACK_KI = 1 winds the integrator up on the fractional residual, so the data code hunts by
       ±2 codes at ss_cold, 24 to 26 ps peak against the 15 ps of dither in the budget.
     - budget of drift_margin
     - The integrator added into the phase scaled by 1/4, which leaves 0.06 code a word for drift.
     - Built: the integrator enters the phase shifted right by TRACK_INTEG_SHIFT = 2.
       ``steady_spread_ss_cold`` went from 27.0 to 5.9 ps peak off its mean (2373 words, logic
       bench on 0730e49). The model's steady case prints ``steady_dither_ps`` (`.ci/run` on a fresh clone of 378835c: 2 codes, 21.2 ps from lowest to highest at ss_cold).
   * - G4
     - The last word of a burst is counted after the strobe has stopped, so the master votes on
       frozen detector flops and takes one or two stale steps, and the edge code follows into the
       idle; with one-word bursts the master never votes, and the first-word blank guards nothing
       because the preamble has refreshed the flops.
     - blocks the idle rule, drift_margin with short bursts
     - Master votes only while the synchronised write pointer still moves; the first-word blank
       dropped; the edge code stepped only on words with transitions.
     - Built with V4: the count window closes without a byte and votes count only while the
       write pointer moves. ``short_bursts_ramp_ss_cold``: master 71 to 72, edge offset error at
       most 4.6 ps and lock error at most 18.1 ps (logic bench on 0730e49).
   * - G5
     - ``pg_rst`` is a register gated by ``rd_en``; when ``rd_en`` rises on the edge that sets the
       register the pulse is a runt of about 2.6 ns, which can reset one divider and not the other.
       Gaps with ``rd_en`` low under about 7 words get no pulse, so a lost pulse is not cleared and
       a sweep stalls.
     - blocks prbs and training
     - A plain register output, ending one word after ``rd_en`` rises (still 6 words before the
       first strobe edge), and the controller's smallest gap stated.
     - Built: ``pg_rst`` a plain register. ``pg_rst_gaps`` (``rd_en`` low 1 to 16 words):
       shortest pulse 16 000 ps, no runt; no pulse at 5 words or fewer, one word at 6, the whole
       pulse at 7 or more (logic bench on 0730e49). The register map states the smallest gap.
   * - G6
     - At ss_cold the sweep runs 8 taps of about 218 codes, 1744 steps of at least 5 words; with
       4-word bursts and 15 to 30-word gaps training takes 34 700 to 77 000 words against the
       40 000-word time-out.
     - false cal_fail under short training bursts
     - Stop after the first tap with a centre and its neighbour (for the coarse step), and state
       the training traffic.
     - The time-out is 120 000 words. ``train_short_bursts_ss_cold`` (4-word bursts, 30-word
       gaps) trained in 92 400 words (logic bench on 0730e49).
   * - G7
     - At ff_hot the window leaves the master 14 codes of room; a speed-up α moves it by
       α·(N + unmatched codes), about 245α, so it pins at 255 above about 6% and raises
       master_limit and drift_flag on drift inside the specification.
     - false drift_flag at ff_hot
     - The master's room sized for N's drift, which needs a smaller N at ff_hot.
     - Closed by ``master_room_ff_hot``: both ff_hot drift points lower N (145.0 and 141.9
       against 153.4) and leave the master 22 and 23 codes of room with no master_limit (logic
       bench on 0730e49).

Review of the loop
------------------

The logic, the model, the logic bench and the lane on the logic's codes were read as a design
review with the pending list, the datasheet and the configuration, and the benches' cost was
measured on both builds of ngspice. V9 to V13 came from a fresh reading of the changed plan by
hand arithmetic and were fixed in the plan before the work was built on it. The runs named below
are schematic or model runs; "fast build" marks the faster ngspice of a working shell, "stock
build" the one CI runs.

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
     - ``sdl_dq.sp`` (``python3 -m outdrift.sdldq``): DQ line less the strobe data section within
       0.031 ps at taps 0 and 7, codes 0, 128 and 255, both edges, four corners (fast build,
       d289466); a missing master input dummy gives −31 ps and a missing dummy selector −23 ps.
       Sweep at tt: the same waveform files byte for byte, 4259 against 116 MB, 799 against 601
       CPU s (fast build, 978bab0 and 89ece5f); stock build 1310 CPU s. Lane at tt on the stock
       build 1518 CPU s and 4.1 GB (134bb71). CI's log prints every bench's CPU and peak memory:
       lane 844 to 925 CPU s and 4132 MB, sweep 1247 to 1299 CPU s and 1725 MB, model 207 to
       241 CPU s and 1123 MB a corner (`.ci/run` on a fresh clone of 378835c).
   * - V2
     - A master step at clk250 edge t reaches the code lines at t+1 and the synchronised detectors
       at t+4, while a hold of two cycles lets a vote count at t+3, so the master settled over
       98 to 101 around a flip at 100.
     - blocks drift_margin budget
     - The master's thermometer register decodes the next code, so the path is four cycles
       (MASTER_LATENCY_CYCLES). A vote taken with no step in flight is settled and steps the code;
       the model's master follows the same rule from the same parameters.
     - Logic bench cases ``master_span_tt`` (152 to 153, the last early and first late codes) and
       ``master_span_ss_cold`` (72, its zone's one code), detectors 7 ns and 3 ns behind the lines;
       ``tests/test_rtl_units.py`` checks the RTL master against ``model.loop.MasterLoop`` cycle
       by cycle (99 to 100 around a flip at 100). Logic bench on 0730e49.
   * - V3
     - A retrain from idle leaves the master more than two UI above data code 0, and the periodic
       detector locks it a strobe period late (N = 143 at ss_cold, 253 at tt).
     - blocks training
     - HOME returns the master to MASTER_START (40) and the edge offset to 20; the logic bench's
       detectors read the link's table at every master code, so they repeat every strobe period.
     - ``retrain_idle_tt`` (master 177 against two UI of 169.9, retrained to N 87 against 85.0)
       and ``retrain_idle_ss_cold`` (103 against 94.2, N 49 against 47.1), logic bench on 0730e49.
   * - V4
     - Short bursts with long gaps walk the master by about three codes a burst on the detectors'
       stale state after the strobe stops (edge offset error 30 ps, lock error 50 ps).
     - blocks the edge-offset budget
     - The gearbox's count window closes on the first cycle without a byte, and votes count only
       while the receive FIFO's write pointer moves.
     - ``short_bursts_ramp_ss_cold`` (3-word bursts, 60-word gaps, under the ramp): master 71 to
       72, edge offset error at most 4.6 ps, lock error at most 18.1 ps (logic bench on 0730e49).
   * - V5
     - The model scaled VDDQ with VDD but kept the corner's pad crossings, so the 5% step of both
       supplies was a VDD step alone.
     - eases the supply-step case
     - The deck ``model_link_drift`` runs drivers, lines, pads and receivers at every drift point
       with VDDQ and VREF stepping with VDD, and the model applies the pad crossing, receiver and
       pad level shifts to DQ and DQS.
     - The step cases print ``*_pad_shift_ps`` and ``*_rx_shift_ps`` (ss_cold up −13.4 and −23.8
       ps, tt down +10.3 and +14.3 ps); ``test_vddq_moves_the_pad_crossings_of_both_lanes``. Row
       drift_margin 0.331, 0.303, 0.328 and 0.280 UI (`.ci/run` on a fresh clone of 378835c).
   * - V6
     - With the phase generator fault planted, the DQ path deck lost receiver crossings at the slow
       corners and the model bench stopped, so signoff saw no row go from pass to fail.
     - blocks a fault
     - A transition that never crosses at dq − dqb is a lost edge of its class: its errors are
       counted and the decisions beside it get no margin. A training that ends in cal_fail gives
       the rows of a shut eye. Only a failed simulation stops the bench.
     - ``[[fault]] model_phgen_copy`` back in the configuration, failing drift_margin: 0.085, 0, 0
       and 0.132 UI at tt, ss_cold, ss_hot and ff_hot on a patched copy of 98102be (fast build);
       the faults check of `.ci/run` on a fresh clone of 86f3757: drift_margin 0.111, 0, 0 and 0.154 UI at tt, ss_cold, ss_hot and ff_hot, training ending in ``cal_fail`` at both slow corners; faults check PASS, 3 of 3. On 378835c the
       bench still stopped at tt (no single decision span) and ss_cold (a decision point 207.5 ps
       after the clock, outside the ±200 ps checked); both now read as a distorted eye
       (``doc/notes/model-closed-eye.md``).
   * - V7
     - The bathtub plot gave 0.280 UI at ss_cold at the model's centre codes while the row gave
       0.225 UI at the trained codes.
     - minor
     - The model bench writes its bathtub at the trained codes into its run folder and the plot
       draws that.
     - The legend of ``doc/plots/bathtub.png`` equals the ber_margin row of the same runs: 0.385
       UI at tt and 0.285 UI at ss_cold from ``.ci/run`` on a fresh clone of 378835c (0.330 and
       0.225 UI on 98102be and f57afec before the loop's repairs).
   * - V8
     - A reset while the strobe runs clears every code line at once and its release switches 40
       master and 20 edge lines in one cycle.
     - blocks prbs after reset
     - Reset is applied and released only while the strobe is idle, and the register map says so.
     - ``reset_in_gap``: the next burst delivered whole, then trained again and clean (logic bench
       on 0730e49).
   * - V9
     - A master that waits for every step slews a code in five cycles, 2 to 5 codes behind N's move
       of 7 to 9 codes in the 100 ns supply edge at ss_cold.
     - blocks drift_margin at ss_cold
     - A second step may be in flight only while the last three settled votes and the present vote
       agree.
     - ``supply_step_ss_cold``: the master within a code of its zone through the step, no word
       error; its edge offset error of 30.1 and 19.1 ps against 10 is a listed budget miss
       (``edge_offset_budget``). The model's master lag on the step at ss_cold: 21.8 and 13.7 ps against 10 (`.ci/run` on a fresh clone of 378835c), pending ``edge_offset_budget``.
   * - V10
     - LOCK that waits for votes of both signs hangs in the zone between the flip points, and
       bounds of 40 to 170 refuse N = 33 to 38 while passing the three-UI alias.
     - blocks training
     - LOCK ends on the first settled vote that is zero or reversed; N is accepted between the
       bounds register's 32 and 227.
     - ``train_wide_zone_ff_hot``, ``train_overlap_zone_ff_hot`` and ``train_wide_zone_ss_cold``
       (flip points moved 17, −10 and 10 ps each way), all trained with N within 2 of the link's,
       and the retrain cases (logic bench on 0730e49).
   * - V11
     - Larger units make a step the difference of two nodes' sensitivities: with one odd unit and
       the measured spread the step reaches about 15.5 ps at ss_cold and falls below zero at
       ff_hot.
     - blocks delay_step
     - Units of two codes with two odd units, chosen from the measured spread and an emulation on
       the present cell (``doc/notes/sdl-fine-units.md``): 126 doubles, odd units on nodes 63 and
       64, 130 lines a section, 750 fewer MOSFETs in the strobe line. The fresh reading of that
       plan (U1 to U6 below) found faults to settle first, so the present units stay.
     - Emulated steps at a 2 ps ceiling 9.16 to 11.93 ps at ss_cold and 7.02 to 12.44 ps at
       ss_hot, all 255 at ff_hot 2.57 to 4.24 ps at 10 ps (fast build, 978bab0). Not built:
       pending ``sdl_fine_units``.
   * - V12
     - The first rebased CPU table counted a parked master that the sweep already had and left out
       the model-row fault's four corners.
     - misses the CI budget
     - The table rebased to lane 20, model 6 and sweep 25 CPU minutes a corner, 290 in all, with
       50 minutes of wall time the aim and 60 the hard line; the bench count from measured peaks.
     - `.ci/run` on a fresh clone of 378835c: 42.6 minutes of wall time and 179.6 CPU minutes, five benches at once; every
       bench's CPU and peak memory in its log (see the datasheet's Run times).
   * - V13
     - With the edge code stepping only on counted words, a data-code ramp across a gap leaves the
       edge code outside deser's window (an override of 40 codes in idle left it −16.5 codes
       off).
     - blocks training and overrides
     - The edge code is the data code plus an offset; every data move carries it in the same word
       and only the offset waits for counted words.
     - ``override_in_idle``: 40 codes in idle with edge minus data unchanged every word (logic
       bench on 0730e49).
   * - V14
     - Block-figure decks started in one run folder rewrote its ``.spiceinit`` before each run, and
       a run that read it truncated lost the compatibility mode (VREF 0.3 mV off, codes one off,
       the eye 0.823 instead of 0.827 UI at ss_hot).
     - blocks reproducible figures
     - The folder's ``.spiceinit`` is written only when it differs, as a whole new file, and every
       run's log must show the ``hs`` and ``a`` modes or the run fails.
     - ``tests/test_spice_runs.py``: two and eight runs started at once in one folder, ten rounds
       each, all in the mode (the old write failed the eight-run case in 3 of 20 rounds); the lane
       at tt gave the same figures in two runs (fast build, 008eace and 14d580b).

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
     - Later: one section at ss_cold and ss_hot with the logic's output cell driving the lines,
       updates 129↔130, 1↔2 and 251↔252 at eight phases against DQS.
   * - U2
     - Codes 253 to 255 are not written as a decode; extending the pattern gives a step of zero or
       below from 253 to 254 and two squares (up to 21.1 ps at ss_cold) from 254 to 255.
     - high if built that way
     - The decode as a table: D_j = code ≥ 2j; O63 = code mod 4 = 1 or code ≥ 253; O64 = code mod
       4 = 3 and code ≤ 251; S64 = code ≥ 254; S63 = code = 255.
     - Later: a decode test over all 256 codes (squares equal the code, at most four a node, lines
       changed per step), with a garbled input that fails.
   * - U3
     - Rising and falling edges do not see the same added delay: at codes 2, 6, …, 250 a whole
       double is unpaired, twice the one-unit scheme's rise-fall, and a half-UI count shifts with
       its base code modulo 4.
     - low to medium: sampling margin and the edge tap
     - The plan's text corrected; the sweep reports rise and fall per code and the model takes
       per-edge tables.
     - Later: rise and fall at codes 0 to 4 and 248 to 252 at ss_hot and ss_cold.
   * - U4
     - On the sweep's 10 ps time-step ceiling the scheme reads 13.41 ps at ss_cold, over the 13 ps
       line, while a 2 ps ceiling gives 11.93; the sweep cannot show the target as it stands.
     - medium: blocks showing 13 ps at ss_cold
     - The ceiling set by a convergence run, then all 255 steps on both edges at every corner.
     - Later: a known-answer test of the step measurement on the sweep's grid.
   * - U5
     - Every step of the scheme passes through nodes 63 and 64, and node 64 is the section's
       output, whose next stage differs between sections, so steps alternate by about ±0.8 ps at
       ff_hot.
     - low to medium: step pattern in the delay per code
     - An identical output stage for every section, or the odd units on interior nodes.
     - Later: each section swept with its own downstream load at ff_hot and ss_cold.
   * - U6
     - A double switching onto an empty node resting high pulls it through a switch and short of
       twice the unit's width while the line passes mid-rail; the dip grows with the line's edge.
     - unknown until measured
     - The dip measured with the logic's output cell and route driving the line.
     - Later: codes 1→2, 61→62, 123→124 and 129→130 at ss_cold and ss_hot, the node's lowest
       voltage against the next stage's threshold and the edge count at the phase generator.
