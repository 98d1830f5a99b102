// Logic bench top: the slice logic with its word and load clocks from one source.
`timescale 1ps / 1ps

module logic_tb;
  localparam int HALF_250 = 2000;

  // CLOCKS
  reg clk250 = 1'b0;
  reg clk_word = 1'b0;
  integer phase = 0;

  // both clocks change in one process so that their rising edges fall in one time step
  initial begin
    forever begin
      #HALF_250;
      clk250 = 1'b1;
      if (phase == 0) clk_word = 1'b1;
      if (phase == 2) clk_word = 1'b0;
      phase = (phase + 1) % 4;
      #HALF_250;
      clk250 = 1'b0;
    end
  end

  // DRIVEN BY THE BENCH
  reg         rst_n = 1'b0;
  reg  [31:0] tx_word = 32'd0;
  reg         rclk = 1'b0;
  reg  [7:0]  rx_d = 8'd0;
  reg  [7:0]  rx_e = 8'd0;
  reg         rx_tog = 1'b0;
  integer     deser_delay_ps = 400;
  reg         mpd_r = 1'b0;
  reg         mpd_f = 1'b1;
  reg         mpd_live = 1'b0;
  reg [255:0] mpd_table_r = '0;
  reg [255:0] mpd_table_f = '1;
  integer     mpd_delay_ps = 7000;
  reg         rd_en = 1'b0;
  reg  [3:0]  reg_addr = 4'd0;
  reg  [15:0] reg_wdata = 16'd0;
  reg         reg_we = 1'b0;

  // OBSERVED
  wire [7:0]   tx_d;
  wire [31:0]  rx_word;
  wire         rx_valid;
  wire [2:0]   sel_d;
  wire [2:0]   sel_e;
  wire [254:0] therm_d;
  wire [254:0] therm_e;
  wire [254:0] therm_m;
  wire         pg_rst;
  wire [7:0]   status;
  wire [15:0]  reg_rdata;

  dqslice_logic dut (
    .clk_word(clk_word), .clk250(clk250), .rst_n(rst_n),
    .tx_word(tx_word), .tx_d(tx_d),
    .rclk(rclk), .rx_d(rx_d), .rx_e(rx_e), .rx_tog(rx_tog),
    .mpd_r(mpd_r), .mpd_f(mpd_f), .rd_en(rd_en),
    .rx_word(rx_word), .rx_valid(rx_valid),
    .sel_d(sel_d), .sel_e(sel_e), .therm_d(therm_d), .therm_e(therm_e), .therm_m(therm_m),
    .pg_rst(pg_rst), .status(status),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata)
  );

  // RCLK AND DESER OUTPUTS
  // The bench loads each burst's bytes ahead of their rises and starts rclk rclk_wait_ps after
  // rclk_go rises; rclk then rises every 4 ns, rclk_rises times, deser's outputs follow each rise
  // after its output delay, and rclk stops low after the last fall.
  localparam int MAX_RISES = 4096;
  reg [16:0] rise_bytes [0:MAX_RISES-1];     // {rx_tog, rx_e, rx_d} of each rise
  reg        rclk_go = 1'b0;
  integer    rclk_wait_ps = 0;
  integer    rclk_rises = 0;
  integer    rise;

  always @(posedge rclk_go) begin
    #(rclk_wait_ps);
    for (rise = 0; rise < rclk_rises; rise = rise + 1) begin
      rclk = 1'b1;
      #(deser_delay_ps);
      {rx_tog, rx_e, rx_d} = rise_bytes[rise];
      #(2000 - deser_delay_ps);
      rclk = 1'b0;
      if (rise + 1 < rclk_rises) #2000;
    end
  end

  // TRANSMIT STREAM
  // the last four tx_d bytes, oldest in bits 7:0, read by the bench once a word
  reg [31:0] tx_seen = 32'd0;
  always @(posedge clk250) tx_seen <= {tx_d, tx_seen[31:8]};


  // MASTER DETECTORS
  // While the strobe runs the detectors read the link's table for the present data code at the
  // master code, mpd_delay_ps after the lines change (the section and the detector flop); in
  // idle they hold their last levels. The table repeats every strobe period as the flops do.
  integer master_units;
  always @(therm_m) master_units = $countones(therm_m);
  always @(master_units or mpd_live or mpd_table_r or mpd_table_f) begin
    if (mpd_live) begin
      mpd_r <= #(mpd_delay_ps) mpd_table_r[master_units];
      mpd_f <= #(mpd_delay_ps) mpd_table_f[master_units];
    end
  end

  // PG_RST PULSES
  // high time of every pg_rst pulse, so that a runt shorter than a word shows
  integer pg_rst_rise = 0;
  integer pg_rst_shortest = 1000000;
  integer pg_rst_pulses = 0;
  integer pg_rst_last = 0;
  always @(posedge pg_rst) pg_rst_rise = $time;
  always @(negedge pg_rst) begin
    if ($time > 0 && pg_rst_rise > 0) begin
      pg_rst_pulses = pg_rst_pulses + 1;
      pg_rst_last = $time - pg_rst_rise;
      if (pg_rst_last < pg_rst_shortest) pg_rst_shortest = pg_rst_last;
    end
  end

  // WORD MONITOR
  // read by the bench once a word in one access
  wire [10:0] monitor = {rx_valid, pg_rst, rd_en, status};

  // CODE CHANGES
  // the bench reads the 255-line vectors only after this count has moved
  integer codes_moved = 0;
  always @(therm_d or therm_e or therm_m or sel_d or sel_e) codes_moved = codes_moved + 1;
endmodule
