// Master code loop on the two detector flops, and the edge code that follows it.
module dqslice_master_loop (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tick,
  input  logic       mpd_r,
  input  logic       mpd_f,
  input  logic       count,
  input  logic [7:0] data_code,
  input  logic       clamp,
  input  logic [7:0] per_ui,
  input  logic       master_override,
  input  logic [7:0] master_target,
  input  logic       edge_override,
  input  logic [7:0] edge_target,
  output logic [7:0] master_code,
  output logic [7:0] edge_code,
  output logic       master_limit
);

  `include "dqslice_params.svh"

  // VOTES
  // mpd_r reads 0 and mpd_f reads 1 while the master is early, and each votes with its own sign
  logic [1:0]        detectors;
  logic signed [2:0] vote;

  dqslice_sync #(.WIDTH(2)) u_mpd_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({mpd_f, mpd_r}),
    .q     (detectors)
  );

  assign vote = (detectors[0] ? -3'sd1 : 3'sd1) + (detectors[1] ? 3'sd1 : -3'sd1);

  // MASTER CODE
  // the difference to the data code stays between 0.5 and 1.5 times the codes per UI of the sweep
  logic [9:0] low, high;
  logic       up, down;
  logic [1:0] hold;

  always_comb begin
    low  = 10'(data_code) + 10'(per_ui >> 1);
    high = 10'(data_code) + 10'(per_ui) + 10'(per_ui >> 1);
    up   = 1'b0;
    down = 1'b0;
    if (master_override) begin
      up   = tick && (master_code < master_target);
      down = tick && (master_code > master_target);
    end else if (clamp && 10'(master_code) < low) begin
      up   = 1'b1;
    end else if (clamp && 10'(master_code) > high) begin
      down = 1'b1;
    end else if (count && hold == '0) begin
      up   = (vote > 0);
      down = (vote < 0);
    end
    if (master_code == 8'(FINE_MAX)) up = 1'b0;
    if (master_code == 8'd0)         down = 1'b0;
  end

  // a voted step waits MASTER_HOLD_CYCLES cycles for its own effect to come back through the
  // synchroniser, so the code settles within a unit of the flip points instead of overshooting
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      master_code  <= 8'(MASTER_START);
      master_limit <= 1'b0;
      hold         <= '0;
    end else begin
      if (up)        master_code <= master_code + 1'b1;
      else if (down) master_code <= master_code - 1'b1;
      if (up || down)         hold <= 2'(MASTER_HOLD_CYCLES);
      else if (hold != '0)    hold <= hold - 1'b1;
      master_limit <= (master_code == 8'(FINE_MAX)) || (master_code == 8'd0);
    end
  end

  // EDGE CODE
  // half the codes per UI above the data code, (data + master) / 2, one unit a word like the
  // data code
  logic [8:0] edge_sum;
  logic [7:0] edge_goal;

  assign edge_sum  = 9'(data_code) + 9'(master_code);
  assign edge_goal = edge_override ? edge_target : 8'(edge_sum >> 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edge_code <= 8'(MASTER_START / 2);
    end else if (tick) begin
      if (edge_code < edge_goal)      edge_code <= edge_code + 1'b1;
      else if (edge_code > edge_goal) edge_code <= edge_code - 1'b1;
    end
  end

endmodule
