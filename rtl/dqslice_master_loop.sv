// Master code loop on the two detector flops, with its path latency and lock zone.
module dqslice_master_loop (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tick,
  input  logic       mpd_r,
  input  logic       mpd_f,
  input  logic       count,
  input  logic       home,
  input  logic [7:0] data_code,
  input  logic       clamp,
  input  logic [7:0] per_ui,
  input  logic       master_override,
  input  logic [7:0] master_target,
  output logic [7:0] master_code,
  output logic [7:0] master_next,
  output logic       master_limit,
  output logic       zone
);

  `include "dqslice_params.svh"

  localparam int FLIGHT = MASTER_LATENCY_CYCLES - 1;

  // VOTES
  // mpd_r reads 0 and mpd_f reads 1 while the master is early, and each votes with its own sign
  logic [1:0]        detectors;
  logic signed [2:0] vote;
  logic              vote_up, vote_down;

  dqslice_sync #(.WIDTH(2)) u_mpd_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({mpd_f, mpd_r}),
    .q     (detectors)
  );

  assign vote      = (detectors[0] ? -3'sd1 : 3'sd1) + (detectors[1] ? 3'sd1 : -3'sd1);
  assign vote_up   = (vote > 0);
  assign vote_down = (vote < 0);

  // STEPS IN FLIGHT
  // a step reaches its own votes MASTER_LATENCY_CYCLES cycles later through the section, the
  // detector flop and the synchroniser; a vote taken with no step in flight is settled, since
  // it reflects the present code
  logic [FLIGHT-1:0] flight;
  logic [1:0]        in_flight;
  logic              settled;

  always_comb begin
    in_flight = '0;
    for (int i = 0; i < FLIGHT; i++)
      if (flight[i] && in_flight != 2'd3) in_flight = in_flight + 1'b1;
  end

  assign settled = count && (in_flight == '0);

  // SETTLED VOTE HISTORY
  // the signs of the last MASTER_AGREE_VOTES settled votes, newest in bit 0
  logic [MASTER_AGREE_VOTES-1:0] history_up, history_down;
  logic [MASTER_AGREE_VOTES-1:0] history_full;
  logic                          agree_up, agree_down;
  logic                          reversed;

  assign agree_up   = (history_up == '1) && (history_full == '1);
  assign agree_down = (history_down == '1) && (history_full == '1);
  assign reversed   = history_full[0] && ((vote_up && history_down[0])
                                          || (vote_down && history_up[0]));

  // MASTER CODE
  // the difference to the data code stays between 0.5 and 1.5 times the codes per UI of the sweep
  logic [9:0] low, high;
  logic       up, down;

  always_comb begin
    low  = 10'(data_code) + 10'(per_ui >> 1);
    high = 10'(data_code) + 10'(per_ui) + 10'(per_ui >> 1);
    up   = 1'b0;
    down = 1'b0;
    if (home) begin
      up   = (master_code < 8'(MASTER_START));
      down = (master_code > 8'(MASTER_START));
    end else if (master_override) begin
      up   = tick && (master_code < master_target);
      down = tick && (master_code > master_target);
    end else if (clamp && 10'(master_code) < low) begin
      up   = 1'b1;
    end else if (clamp && 10'(master_code) > high) begin
      down = 1'b1;
    end else if (settled) begin
      up   = vote_up;
      down = vote_down;
    end else if (count && in_flight == 2'd1) begin
      // a second step in flight only while the settled votes agree: far from lock
      up   = vote_up && agree_up;
      down = vote_down && agree_down;
    end
    if (master_code == 8'(FINE_MAX)) up = 1'b0;
    if (master_code == 8'd0)         down = 1'b0;
  end

  // the thermometer register decodes the next code, so the lines move on the same edge as the
  // code and the path is a cycle shorter
  assign master_next = up ? master_code + 1'b1 : down ? master_code - 1'b1 : master_code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      master_code  <= 8'(MASTER_START);
      master_limit <= 1'b0;
      flight       <= '0;
      history_up   <= '0;
      history_down <= '0;
      history_full <= '0;
      zone         <= 1'b0;
    end else begin
      master_code  <= master_next;
      flight       <= {flight[FLIGHT-2:0], up || down};
      master_limit <= (master_code == 8'(FINE_MAX)) || (master_code == 8'd0);
      if (home) begin
        history_up   <= '0;
        history_down <= '0;
        history_full <= '0;
        zone         <= 1'b0;
      end else if (settled) begin
        history_up   <= {history_up[MASTER_AGREE_VOTES-2:0], vote_up};
        history_down <= {history_down[MASTER_AGREE_VOTES-2:0], vote_down};
        history_full <= {history_full[MASTER_AGREE_VOTES-2:0], 1'b1};
        // a zero or reversed settled vote: the master has reached the zone between the flip
        // points
        if (!vote_up && !vote_down || reversed) zone <= 1'b1;
      end
    end
  end

endmodule
