// Transmit gearbox from 32-bit words to bytes at 250 MHz, with its PRBS7 source.
module dqslice_tx_gearbox (
  input  logic        clk_word,
  input  logic        rst_word_n,
  input  logic        clk250,
  input  logic        rst250_n,
  input  logic        tick,
  input  logic [31:0] tx_word,
  input  logic        prbs_en,
  output logic [7:0]  tx_d
);

  `include "dqslice_params.svh"

  // PRBS7 x^7 + x^6 + 1, state bit 0 newest, word bit 0 first in time
  function automatic logic [38:0] prbs_word(input logic [6:0] start);
    logic [6:0]  shift;
    logic [31:0] bits;
    shift = start;
    for (int i = 0; i < 32; i++) begin
      bits[i] = shift[6] ^ shift[5];
      shift   = {shift[5:0], bits[i]};
    end
    return {shift, bits};
  endfunction

  logic [6:0]  state;
  logic [6:0]  state_next;
  logic [31:0] prbs_bits;

  assign {state_next, prbs_bits} = prbs_word(state);

  // WORD CLOCK
  logic [31:0] word_q;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      state  <= 7'(PRBS_SEED);
      word_q <= '0;
    end else begin
      if (prbs_en) state <= state_next;
      word_q <= prbs_en ? prbs_bits : tx_word;
    end
  end

  // LOAD CLOCK
  logic [23:0] rest;

  always_ff @(posedge clk250 or negedge rst250_n) begin
    if (!rst250_n) begin
      tx_d <= '0;
      rest <= '0;
    end else if (tick) begin
      tx_d <= word_q[7:0];
      rest <= word_q[31:8];
    end else begin
      tx_d <= rest[7:0];
      rest <= {8'h00, rest[23:8]};
    end
  end

endmodule
