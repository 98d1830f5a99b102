// Second-order bang-bang tracking loop giving at most one data code step a word.
module dqslice_track_loop (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              word_valid,
  input  logic signed [6:0] vote,
  input  logic        [5:0] transitions,
  input  logic        [7:0] kp,
  input  logic        [7:0] ki,
  input  logic              block_up,
  input  logic              block_down,
  output logic              step_up,
  output logic              step_down,
  output logic              pinned
);

  `include "dqslice_params.svh"

  localparam int ONE = 1 << TRACK_FRAC_BITS;
  localparam int AW  = TRACK_FRAC_BITS + 8;

  // integ += ki * vote within its limit, then phase += kp * vote + integ / 2^TRACK_INTEG_SHIFT;
  // a whole unit of phase is one code step, and what is left stays below one unit. The shift
  // keeps the integrator from winding up on the residual and hunting at the slow corners.
  logic signed [AW-1:0] integ, integ_sum, integ_next;
  logic signed [AW-1:0] phase, phase_sum, phase_next;
  logic                 want_up, want_down;

  always_comb begin
    integ_sum  = integ + AW'(vote) * AW'($signed({1'b0, ki}));
    integ_next = integ_sum;
    if (integ_sum > AW'(TRACK_INTEG_MAX))  integ_next = AW'(TRACK_INTEG_MAX);
    if (integ_sum < -AW'(TRACK_INTEG_MAX)) integ_next = -AW'(TRACK_INTEG_MAX);

    phase_sum  = phase + AW'(vote) * AW'($signed({1'b0, kp})) + (integ_next >>> TRACK_INTEG_SHIFT);
    want_up    = (phase_sum >= AW'(ONE));
    want_down  = (phase_sum <= -AW'(ONE));
    phase_next = phase_sum;
    if (want_up)   phase_next = phase_sum - AW'(ONE);
    if (want_down) phase_next = phase_sum + AW'(ONE);
    if (phase_next >= AW'(ONE))  phase_next = AW'(ONE - 1);
    if (phase_next <= -AW'(ONE)) phase_next = -AW'(ONE - 1);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ     <= '0;
      phase     <= '0;
      step_up   <= 1'b0;
      step_down <= 1'b0;
      pinned    <= 1'b0;
    end else begin
      step_up   <= 1'b0;
      step_down <= 1'b0;
      pinned    <= 1'b0;
      if (!run) begin
        integ <= '0;
        phase <= '0;
      end else if (word_valid && transitions != '0) begin
        // at the end of range the loop holds at its limit and clears its state
        if ((want_up && block_up) || (want_down && block_down)) begin
          integ  <= '0;
          phase  <= '0;
          pinned <= 1'b1;
        end else begin
          integ     <= integ_next;
          phase     <= phase_next;
          step_up   <= want_up;
          step_down <= want_down;
        end
      end
    end
  end

endmodule
