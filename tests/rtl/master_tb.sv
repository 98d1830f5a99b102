// Master loop bench: vote senses, the hold after a voted step, the clamp and the limit flag.
module master_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       tick = 1'b0;
  logic       mpd_r = 1'b0;
  logic       mpd_f = 1'b1;
  logic       count = 1'b0;
  logic [7:0] data_code = '0;
  logic       clamp = 1'b0;
  logic [7:0] per_ui = '0;
  logic [7:0] master_code, edge_code;
  logic       master_limit;

  dqslice_master_loop dut (.clk(clk), .rst_n(rst_n), .tick(tick), .mpd_r(mpd_r), .mpd_f(mpd_f),
                           .count(count), .data_code(data_code), .clamp(clamp), .per_ui(per_ui),
                           .master_override(1'b0), .master_target('0), .edge_override(1'b0),
                           .edge_target('0), .master_code(master_code), .edge_code(edge_code),
                           .master_limit(master_limit));

  always #2 clk = ~clk;

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #0.5;
  endtask

  initial begin
    int start;
    #1 rst_n = 1'b0;
    #5 rst_n = 1'b1;
    cycles(4);
    $display("reset_code = %0d", master_code);

    // early on both flops, not counted, then counted
    cycles(30);
    $display("uncounted_move = %0d", int'(master_code) - 40);
    start = master_code;
    count = 1'b1;
    cycles(30);
    $display("early_move = %0d", int'(master_code) - start);

    // late on both flops
    mpd_r = 1'b1;
    mpd_f = 1'b0;
    start = master_code;
    cycles(30);
    $display("late_move = %0d", int'(master_code) - start);

    // between the flip points the votes cancel
    mpd_r = 1'b0;
    mpd_f = 1'b0;
    cycles(3);
    start = master_code;
    cycles(30);
    $display("dead_zone_move = %0d", int'(master_code) - start);

    // clamp below data + N/2, one unit a cycle
    clamp = 1'b1;
    per_ui = 8'd100;
    data_code = 8'd60;
    start = master_code;
    cycles(20);
    $display("clamp_move = %0d", int'(master_code) - start);
    cycles(200);
    $display("clamp_code = %0d", master_code);

    // limit at 255
    clamp = 1'b0;
    mpd_r = 1'b0;
    mpd_f = 1'b1;
    cycles(600);
    $display("top_code = %0d", master_code);
    $display("master_limit = %0d", master_limit);
    $display("edge_code = %0d", edge_code);
    repeat (200) begin
      tick = 1'b1;
      cycles(1);
      tick = 1'b0;
      cycles(3);
    end
    $display("edge_code = %0d", edge_code);
    $finish(0);
  end

endmodule
