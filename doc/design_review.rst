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
     - Built: both sdl instances and the matched DQ path in ``phgen`` are in the lane. Later:
       row drift_margin (model, step cases), row model_agreement.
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
     - Later: the master section and its loop come with the logic; row drift_margin and a logic
       bench case with 20% drift of the delay per code.
   * - R4
     - After a burst, the rx gearbox repeats the held byte, which has transitions, so each word
       votes one way and the code runs off by about 98 codes in a 100 µs idle.
     - blocks idle_burst
     - A toggle bit per byte in deser; only bytes whose toggle moved are kept; sixteen clk250
       cycles without a new byte mean idle.
     - Later: deser's toggle bit with the logic; row idle_burst and a logic bench case checking
       bit-identical codes after 100 µs of idle.
   * - R5
     - The sampling clocks trail their DQS edge by 0.8 to 1.3 ns, so a burst that opens on its first
       DQS edge loses its first bits.
     - blocks idle_burst
     - Eight-edge preamble with DQ low, eight-edge postamble, bursts of a multiple of eight bits.
     - Built: the lane bench sends that burst format. Later: row idle_burst.
   * - R6
     - A fine span of 616 ps at ff_hot holds a 400 ps eye only for 43% of start phases. Switching a
       coarse tap on a running clock can cut a pulse, and switching many units at once can add an
       edge.
     - blocks prbs at ff_hot
     - The coarse tap is the sweep's outer loop and moves only while DQS is idle, with the phase
       generator reset in the same gap; fine codes move one unit per word in hardware.
     - Later: row prbs at ff_hot with codes from the logic, logic bench cases for the worst start
       phase and an override jump.
   * - R7
     - Units that all load one polarity give 14 ps per code on one edge and 10 ps on the other at
       ss_cold, 120 ps of DQS duty error at code 30.
     - blocks drift_margin
     - Consecutive units sit on nodes of opposite polarity.
     - Built: alternating units in ``cells/sdl.spice``, rise-fall difference printed by
       ``benches/blocks/sdl.sp``. Later: sdl_sweep at every corner, the model's rise and fall
       tables.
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
     - Built: two-step retime in ``cells/deser.spice``. Later: row prbs at ff_hot, a logic bench
       case sweeping the rclk phase against clk250.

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
     - Later: pending item rx_gearbox_fifo; the model's drift cases comparing words.
   * - S2
     - The gearbox keeps preamble and postamble bytes, so a one-word burst gives six bytes and the
       next burst is packed across word boundaries. A self-synchronising PRBS checker still counts
       no errors.
     - blocks idle_burst
     - Word assembly restarts at the first byte after idle, preamble and postamble are dropped, a
       word-valid output is added, and idle_burst compares rx_word with the words sent.
     - Later: pending item word_alignment; a logic bench case with bursts of one word.
   * - S3
     - The eye rows bind on the extracted lane, but the lane bench would run the schematic sdl, and
       both eye figures are taken before the sdl, so they would pass and be reported as extracted.
     - blocks eye_height and eye_width as stated
     - The extracted sdl netlist is used for both instances in the lane bench and in the model's
       sdl measurements, the bench fails when it is missing, and the CPU time is estimated again.
     - Later: pending item sdl_extracted_in_lane, with the sdl layout.
