// Logic of the DQ read slice: gearboxes, phase detector, loops, eye sweep and registers.
module dqslice_logic (
  input  logic         clk_word,
  input  logic         clk250,
  input  logic         rst_n,
  input  logic [31:0]  tx_word,
  output logic [7:0]   tx_d,
  input  logic         rclk,
  input  logic [7:0]   rx_d,
  input  logic [7:0]   rx_e,
  input  logic         rx_tog,
  input  logic         mpd_r,
  input  logic         mpd_f,
  input  logic         rd_en,
  output logic [31:0]  rx_word,
  output logic         rx_valid,
  output logic [2:0]   sel_d,
  output logic [2:0]   sel_e,
  output logic [254:0] therm_d,
  output logic [254:0] therm_e,
  output logic [254:0] therm_m,
  output logic         pg_rst,
  output logic [7:0]   status,
  input  logic [3:0]   reg_addr,
  input  logic [15:0]  reg_wdata,
  input  logic         reg_we,
  output logic [15:0]  reg_rdata
);

  // RESETS
  logic rst_word_n, rst250_n;

  dqslice_reset_sync u_reset_word (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));
  dqslice_reset_sync u_reset_250  (.clk(clk250),   .rst_n(rst_n), .rst_sync_n(rst250_n));

  // REGISTERS
  logic        retrain, clear, prbs_tx, prbs_check, track_hold;
  logic        data_override, edge_override, master_override, tap_override;
  logic [7:0]  data_target, edge_target, master_target;
  logic [2:0]  tap_target_d, tap_target_e;
  logic [7:0]  kp, ki;
  logic [7:0]  data_code, edge_code, master_code, per_ui;
  logic [7:0]  per_ui_min, per_ui_max;
  logic [15:0] errors;
  logic [7:0]  code_min, code_max, coarse_step;
  logic [4:0]  bit_offset;
  logic [3:0]  state_code;

  // TRANSMIT
  logic tick;

  dqslice_word_tick u_tick (
    .clk_word   (clk_word),
    .rst_word_n (rst_word_n),
    .clk250     (clk250),
    .rst250_n   (rst250_n),
    .tick       (tick)
  );

  dqslice_tx_gearbox u_tx (
    .clk_word   (clk_word),
    .rst_word_n (rst_word_n),
    .clk250     (clk250),
    .rst250_n   (rst250_n),
    .tick       (tick),
    .tx_word    (tx_word),
    .prbs_en    (prbs_tx),
    .tx_d       (tx_d)
  );

  // RECEIVE
  logic        byte_valid, writing;
  logic [7:0]  byte_d, byte_e;
  logic        idle250, word_tog, word_first, word_prev_ok, word_prev_d, word_prev_e;
  logic [31:0] word_d, word_e;
  logic        master_count, align_tog, align_found, align_req;
  logic [4:0]  align_offset;

  dqslice_rx_fifo u_fifo (
    .rclk       (rclk),
    .rst_n      (rst_n),
    .rx_d       (rx_d),
    .rx_e       (rx_e),
    .rx_tog     (rx_tog),
    .clk250     (clk250),
    .rst250_n   (rst250_n),
    .byte_valid (byte_valid),
    .byte_d     (byte_d),
    .byte_e     (byte_e),
    .writing    (writing)
  );

  dqslice_rx_gearbox u_rx (
    .clk250       (clk250),
    .rst250_n     (rst250_n),
    .byte_valid   (byte_valid),
    .byte_d       (byte_d),
    .byte_e       (byte_e),
    .writing      (writing),
    .bit_offset   (bit_offset),
    .align_req    (align_req),
    .idle         (idle250),
    .word_tog     (word_tog),
    .word_d       (word_d),
    .word_e       (word_e),
    .word_first   (word_first),
    .word_prev_ok (word_prev_ok),
    .word_prev_d  (word_prev_d),
    .word_prev_e  (word_prev_e),
    .master_count (master_count),
    .align_tog    (align_tog),
    .align_found  (align_found),
    .align_offset (align_offset)
  );

  // WORD CLOCK CAPTURE
  // the load clock holds each word for four or more of its cycles, one of which ends on a word
  // clock edge of the same source
  logic        word_seen, idle;
  logic        first_q, prev_ok_q, prev_d_q, prev_e_q;
  logic [31:0] edges_q;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      word_seen <= 1'b0;
      idle      <= 1'b1;
      rx_word   <= '0;
      rx_valid  <= 1'b0;
      edges_q   <= '0;
      first_q   <= 1'b0;
      prev_ok_q <= 1'b0;
      prev_d_q  <= 1'b0;
      prev_e_q  <= 1'b0;
    end else begin
      word_seen <= word_tog;
      idle      <= idle250;
      rx_valid  <= (word_tog != word_seen);
      if (word_tog != word_seen) begin
        rx_word   <= word_d;
        edges_q   <= word_e;
        first_q   <= word_first;
        prev_ok_q <= word_prev_ok;
        prev_d_q  <= word_prev_d;
        prev_e_q  <= word_prev_e;
      end
    end
  end

  // PHASE DETECTOR AND TRACKING
  logic signed [6:0] vote;
  logic [5:0]        transitions;
  logic              step_up, step_down, pinned, tracking, block_up, block_down;

  dqslice_phase_detector u_pd (
    .d           (rx_word),
    .e           (edges_q),
    .prev_ok     (prev_ok_q),
    .prev_d      (prev_d_q),
    .prev_e      (prev_e_q),
    .vote        (vote),
    .transitions (transitions)
  );

  dqslice_track_loop u_track (
    .clk         (clk_word),
    .rst_n       (rst_word_n),
    .run         (tracking && !track_hold),
    .word_valid  (rx_valid),
    .vote        (vote),
    .transitions (transitions),
    .kp          (kp),
    .ki          (ki),
    .block_up    (block_up),
    .block_down  (block_down),
    .step_up     (step_up),
    .step_down   (step_down),
    .pinned      (pinned)
  );

  // MASTER CODE
  logic       master_limit, clamp, home, zone;
  logic [7:0] master_next;

  dqslice_master_loop u_master (
    .clk             (clk250),
    .rst_n           (rst250_n),
    .tick            (tick),
    .mpd_r           (mpd_r),
    .mpd_f           (mpd_f),
    .count           (master_count),
    .home            (home),
    .data_code       (data_code),
    .clamp           (clamp),
    .per_ui          (per_ui),
    .master_override (master_override),
    .master_target   (master_target),
    .master_code     (master_code),
    .master_next     (master_next),
    .master_limit    (master_limit),
    .zone            (zone)
  );

  // TRAINING
  logic trained, locked, cal_fail, drift_flag;

  dqslice_train u_train (
    .clk           (clk_word),
    .rst_n         (rst_word_n),
    .retrain       (retrain),
    .clear         (clear),
    .rd_en         (rd_en),
    .idle          (idle),
    .word_valid    (rx_valid),
    .vote          (vote),
    .transitions   (transitions),
    .master_code   (master_code),
    .master_limit  (master_limit),
    .zone          (zone),
    .per_ui_min    (per_ui_min),
    .per_ui_max    (per_ui_max),
    .align_tog     (align_tog),
    .align_found   (align_found),
    .align_offset  (align_offset),
    .step_up       (step_up),
    .step_down     (step_down),
    .pinned        (pinned),
    .data_override (data_override),
    .data_target   (data_target),
    .tap_override  (tap_override),
    .tap_target_d  (tap_target_d),
    .tap_target_e  (tap_target_e),
    .edge_override (edge_override),
    .edge_target   (edge_target),
    .data_code     (data_code),
    .edge_code     (edge_code),
    .home          (home),
    .sel_d         (sel_d),
    .sel_e         (sel_e),
    .pg_rst        (pg_rst),
    .per_ui        (per_ui),
    .clamp         (clamp),
    .bit_offset    (bit_offset),
    .align_req     (align_req),
    .tracking      (tracking),
    .block_up      (block_up),
    .block_down    (block_down),
    .trained       (trained),
    .locked        (locked),
    .cal_fail      (cal_fail),
    .drift_flag    (drift_flag),
    .code_min      (code_min),
    .code_max      (code_max),
    .coarse_step   (coarse_step),
    .state_code    (state_code)
  );

  // PRBS CHECK
  dqslice_prbs_check u_check (
    .clk        (clk_word),
    .rst_n      (rst_word_n),
    .enable     (prbs_check),
    .clear      (clear),
    .word_valid (rx_valid),
    .word_first (first_q),
    .word       (rx_word),
    .errors     (errors)
  );

  // STATUS AND REGISTERS
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) status <= '0;
    else status <= {2'b00, idle, master_limit, drift_flag, cal_fail, locked, trained};
  end

  dqslice_regs u_regs (
    .clk             (clk_word),
    .rst_n           (rst_word_n),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_we          (reg_we),
    .reg_rdata       (reg_rdata),
    .status          (status),
    .data_code       (data_code),
    .edge_code       (edge_code),
    .master_code     (master_code),
    .sel_d           (sel_d),
    .sel_e           (sel_e),
    .per_ui          (per_ui),
    .errors          (errors),
    .code_min        (code_min),
    .code_max        (code_max),
    .bit_offset      (bit_offset),
    .coarse_step     (coarse_step),
    .state_code      (state_code),
    .retrain         (retrain),
    .clear           (clear),
    .prbs_tx         (prbs_tx),
    .prbs_check      (prbs_check),
    .data_override   (data_override),
    .edge_override   (edge_override),
    .master_override (master_override),
    .tap_override    (tap_override),
    .track_hold      (track_hold),
    .data_target     (data_target),
    .edge_target     (edge_target),
    .master_target   (master_target),
    .tap_target_d    (tap_target_d),
    .tap_target_e    (tap_target_e),
    .kp              (kp),
    .ki              (ki),
    .per_ui_min      (per_ui_min),
    .per_ui_max      (per_ui_max)
  );

  // DECODE
  dqslice_therm u_therm_d (.clk(clk_word), .rst_n(rst_word_n), .code(data_code),   .therm(therm_d));
  dqslice_therm u_therm_e (.clk(clk_word), .rst_n(rst_word_n), .code(edge_code),  .therm(therm_e));
  // the master steps one unit a clk250 cycle, so its lines are registered there to keep one line
  // a step, from the next code so that they move with the code register
  dqslice_therm u_therm_m (.clk(clk250),   .rst_n(rst250_n),   .code(master_next), .therm(therm_m));

endmodule
