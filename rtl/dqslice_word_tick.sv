// Marks the one clk250 cycle a word that follows each word clock edge.
module dqslice_word_tick (
  input  logic clk_word,
  input  logic rst_word_n,
  input  logic clk250,
  input  logic rst250_n,
  output logic tick
);

  // clk_word rises with every fourth clk250 rise from the same source, so the flag is sampled
  // directly; it changes just after the word edge and is seen at the next clk250 edge
  logic word_flag;
  logic seen;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) word_flag <= 1'b0;
    else             word_flag <= ~word_flag;
  end

  always_ff @(posedge clk250 or negedge rst250_n) begin
    if (!rst250_n) seen <= 1'b0;
    else           seen <= word_flag;
  end

  assign tick = (word_flag != seen);

endmodule
