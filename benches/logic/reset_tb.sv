// Reset test of the slice logic: every output must be known while rst_n is low.
module reset_tb;

  localparam int CHECKS = 8;

  logic         clk_word = 1'b0;
  logic         clk250 = 1'b0;
  logic         rst_n = 1'bx;
  logic [31:0]  tx_word = 'x;
  logic         rclk = 1'bx;
  logic [7:0]   rx_d = 'x;
  logic [7:0]   rx_e = 'x;
  logic         rx_tog = 1'bx;
  logic         mpd_r = 1'bx;
  logic         mpd_f = 1'bx;
  logic         rd_en = 1'bx;
  logic [3:0]   reg_addr = 'x;
  logic [15:0]  reg_wdata = 'x;
  logic         reg_we = 1'bx;

  logic [7:0]   tx_d;
  logic [31:0]  rx_word;
  logic         rx_valid;
  logic [2:0]   sel_d, sel_e;
  logic [254:0] therm_d, therm_e, therm_m;
  logic         pg_rst;
  logic [7:0]   status;
  logic [15:0]  reg_rdata;

  dqslice_logic dut (.*);

  // CLOCKS
  always #2 clk250 = ~clk250;
  always @(posedge clk250) begin : word_clock
    int count;
    if (count % 2 == 0) clk_word <= ~clk_word;
    count = count + 1;
  end

  // every output bit, in one vector
  localparam int WIDTH = 8 + 32 + 1 + 3 + 3 + 3 * 255 + 1 + 8 + 16;
  logic [WIDTH-1:0] outputs;
  assign outputs = {tx_d, rx_word, rx_valid, sel_d, sel_e, therm_d, therm_e, therm_m, pg_rst,
                    status, reg_rdata};

  logic [WIDTH-1:0] unknown = '0;

  task automatic check();
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  // STIMULUS
  // inputs stay unknown for the first half, then toggle at odd times for the second
  initial begin
    int count;
    #1 rst_n = 1'b0;
    for (int step = 0; step < CHECKS; step++) begin
      if (step >= CHECKS / 2) begin
        for (int k = 0; k < 40; k++) begin
          #1.3;
          rclk      = ~rclk;
          rx_tog    = $urandom % 2;
          rx_d      = $urandom;
          rx_e      = $urandom;
          mpd_r     = $urandom % 2;
          mpd_f     = $urandom % 2;
          rd_en     = $urandom % 2;
          tx_word   = $urandom;
          reg_addr  = $urandom;
          reg_wdata = $urandom;
          reg_we    = $urandom % 2;
          if (rclk === 1'bx) rclk = 1'b0;
        end
      end else begin
        #52;
      end
      check();
    end
    count = 0;
    for (int i = 0; i < WIDTH; i++) count += unknown[i];
    $display("checked_output_bits = %0d", WIDTH);
    $display("unknown_output_bits = %0d", count);
    $finish(0);
  end

endmodule
