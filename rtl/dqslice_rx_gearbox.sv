// Receive word assembly at the trained bit offset, with idle detection and the alignment search.
module dqslice_rx_gearbox (
  input  logic        clk250,
  input  logic        rst250_n,
  input  logic        byte_valid,
  input  logic [7:0]  byte_d,
  input  logic [7:0]  byte_e,
  input  logic        writing,
  input  logic [4:0]  bit_offset,
  input  logic        align_req,
  output logic        idle,
  output logic        word_tog,
  output logic [31:0] word_d,
  output logic [31:0] word_e,
  output logic        word_first,
  output logic        word_prev_ok,
  output logic        word_prev_d,
  output logic        word_prev_e,
  output logic        master_count,
  output logic        align_tog,
  output logic        align_found,
  output logic [4:0]  align_offset
);

  `include "dqslice_params.svh"

  localparam int CAPTURE_BYTES = 8;

  // IDLE
  // a run of IDLE_CYCLES cycles without a byte is a stopped rclk, and the first byte after it is
  // the one deser kept from the burst before
  logic [4:0] quiet;
  logic       leftover;

  assign idle     = (quiet >= 5'(IDLE_CYCLES));
  assign leftover = byte_valid && idle;

  always_ff @(posedge clk250 or negedge rst250_n) begin
    if (!rst250_n)                           quiet <= 5'(IDLE_CYCLES);
    else if (byte_valid)                     quiet <= '0;
    else if (quiet < 5'(IDLE_CYCLES))        quiet <= quiet + 1'b1;
  end

  // ASSEMBLY
  logic [39:0] fill_d, fill_e;
  logic [5:0]  fill;
  logic [4:0]  skip;
  logic        first_pending;
  logic        have_prev;
  logic        last_d, last_e;
  logic [4:0]  blank;
  logic [2:0]  count_left;

  logic [7:0]  kept_d, kept_e;
  logic [3:0]  kept;
  logic [39:0] joined_d, joined_e;
  logic [5:0]  joined;
  logic        whole;
  logic        has_transition;

  function automatic logic changes(input logic [31:0] word, input logic prev_ok,
                                   input logic prev_d);
    return (word[31:1] != word[30:0]) || (prev_ok && (word[0] != prev_d));
  endfunction

  always_comb begin
    kept_d   = '0;
    kept_e   = '0;
    kept     = '0;
    if (skip < 5'd8) begin
      kept_d = byte_d >> skip;
      kept_e = byte_e >> skip;
      kept   = 4'(5'd8 - skip);
    end
    joined_d = fill_d | (40'(kept_d) << fill);
    joined_e = fill_e | (40'(kept_e) << fill);
    joined   = fill + 6'(kept);
    whole    = (joined >= 6'd32);
  end

  assign has_transition = changes(joined_d[31:0], have_prev, last_d);

  always_ff @(posedge clk250 or negedge rst250_n) begin
    if (!rst250_n) begin
      fill_d        <= '0;
      fill_e        <= '0;
      fill          <= '0;
      skip          <= '0;
      first_pending <= 1'b0;
      have_prev     <= 1'b0;
      last_d        <= 1'b0;
      last_e        <= 1'b0;
      blank         <= '0;
      word_tog      <= 1'b0;
      word_d        <= '0;
      word_e        <= '0;
      word_first    <= 1'b0;
      word_prev_ok  <= 1'b0;
      word_prev_d   <= 1'b0;
      word_prev_e   <= 1'b0;
      count_left    <= '0;
    end else if (leftover) begin
      fill_d        <= '0;
      fill_e        <= '0;
      fill          <= '0;
      skip          <= bit_offset;
      first_pending <= 1'b1;
      have_prev     <= 1'b0;
      blank         <= 5'(MASTER_BLANK_WORDS);
      count_left    <= '0;
    end else if (byte_valid) begin
      skip <= (skip >= 5'd8) ? skip - 5'd8 : 5'd0;
      if (whole) begin
        fill_d        <= joined_d >> 32;
        fill_e        <= joined_e >> 32;
        fill          <= joined - 6'd32;
        word_tog      <= ~word_tog;
        word_d        <= joined_d[31:0];
        word_e        <= joined_e[31:0];
        word_first    <= first_pending;
        word_prev_ok  <= have_prev;
        word_prev_d   <= last_d;
        word_prev_e   <= last_e;
        first_pending <= 1'b0;
        have_prev     <= 1'b1;
        last_d        <= joined_d[31];
        last_e        <= joined_e[31];
        // master votes count for the four cycles after a word with transitions, past the
        // blanking, and never on a stopped strobe
        count_left    <= (has_transition && (blank == '0)) ? 3'd4 : 3'd0;
        if (blank != '0) blank <= blank - 1'b1;
      end else begin
        fill_d <= joined_d;
        fill_e <= joined_e;
        fill   <= joined;
        if (count_left != '0) count_left <= count_left - 1'b1;
      end
    end else begin
      // no byte: the strobe has stopped, and the window closes
      count_left <= '0;
    end
  end

  assign master_count = (count_left != '0) && writing;

  // ALIGNMENT SEARCH
  // while requested, the first CAPTURE_BYTES bytes after each leftover are searched for the
  // alignment word at every offset, lowest first
  logic [63:0] capture;
  logic [3:0]  captured;
  logic        capturing;
  logic        search_found;
  logic [4:0]  search_offset;

  always_comb begin
    search_found  = 1'b0;
    search_offset = '0;
    for (int offset = 31; offset >= 0; offset--) begin
      if (capture[offset +: 32] == ALIGN_WORD[31:0]) begin
        search_found  = 1'b1;
        search_offset = 5'(offset);
      end
    end
  end

  always_ff @(posedge clk250 or negedge rst250_n) begin
    if (!rst250_n) begin
      capture      <= '0;
      captured     <= '0;
      capturing    <= 1'b0;
      align_tog    <= 1'b0;
      align_found  <= 1'b0;
      align_offset <= '0;
    end else if (leftover) begin
      captured  <= '0;
      capturing <= align_req;
    end else if (capturing && captured == 4'(CAPTURE_BYTES)) begin
      capturing    <= 1'b0;
      align_tog    <= ~align_tog;
      align_found  <= search_found;
      align_offset <= search_offset;
    end else if (capturing && byte_valid) begin
      capture[captured*8 +: 8] <= byte_d;
      captured <= captured + 1'b1;
    end else if (capturing && idle) begin
      capturing <= 1'b0;
    end
  end

endmodule
