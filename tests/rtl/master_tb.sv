// Master loop bench: votes through a detector of the path's latency, the zone, home, clamp and limit.
module master_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       tick = 1'b0;
  logic       mpd_r, mpd_f;
  logic       count = 1'b0;
  logic       home = 1'b0;
  logic [7:0] data_code = '0;
  logic       clamp = 1'b0;
  logic [7:0] per_ui = '0;
  logic [7:0] master_code, master_next;
  logic       master_limit, zone;

  dqslice_master_loop dut (.clk(clk), .rst_n(rst_n), .tick(tick), .mpd_r(mpd_r), .mpd_f(mpd_f),
                           .count(count), .home(home), .data_code(data_code), .clamp(clamp),
                           .per_ui(per_ui), .master_override(1'b0), .master_target('0),
                           .master_code(master_code), .master_next(master_next),
                           .master_limit(master_limit), .zone(zone));

  always #2 clk = ~clk;

  // DETECTOR
  // reads the code a cycle late, so that with the synchroniser a vote at edge c reflects the
  // code after edge c - 4; fixed levels when forced
  int         flip_r = 300;
  int         flip_f = 300;
  logic       forced = 1'b1;
  logic       forced_r = 1'b0;
  logic       forced_f = 1'b1;
  logic [7:0] seen;

  always @(posedge clk) seen <= master_code;

  assign mpd_r = forced ? forced_r : (int'(seen) >= flip_r);
  assign mpd_f = forced ? forced_f : (int'(seen) < flip_f);

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #0.5;
  endtask

  task automatic trace(input string name, input int n);
    repeat (n) begin
      @(posedge clk);
      #0.5;
      $display("%s %0d %0d", name, master_code, zone);
    end
  endtask

  initial begin
    int start;
    #1 rst_n = 1'b0;
    #5 rst_n = 1'b1;
    cycles(4);
    $display("reset_code = %0d", master_code);

    // early on both flops, not counted
    cycles(30);
    $display("uncounted_move = %0d", int'(master_code) - 40);

    // a detector flipping at code 100, from the start code
    forced = 1'b0;
    flip_r = 100;
    flip_f = 100;
    count = 1'b1;
    trace("single", 400);

    // a zone of codes 99 to 101 between the flip points, after home
    count = 1'b0;
    home = 1'b1;
    cycles(100);
    $display("home_code = %0d", master_code);
    $display("home_zone = %0d", zone);
    home = 1'b0;
    flip_r = 102;
    flip_f = 99;
    count = 1'b1;
    trace("zone", 400);

    // clamp below data + N/2, one unit a cycle
    forced = 1'b1;
    forced_r = 1'b0;
    forced_f = 1'b0;
    clamp = 1'b1;
    per_ui = 8'd100;
    data_code = 8'd110;
    start = master_code;
    cycles(20);
    $display("clamp_move = %0d", int'(master_code) - start);
    cycles(200);
    $display("clamp_code = %0d", master_code);

    // limit at 255
    clamp = 1'b0;
    forced_f = 1'b1;
    cycles(600);
    $display("top_code = %0d", master_code);
    $display("master_limit = %0d", master_limit);
    $finish(0);
  end

endmodule
