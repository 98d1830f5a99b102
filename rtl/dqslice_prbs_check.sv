// Self-synchronising PRBS7 checker with a saturating error count.
module dqslice_prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        clear,
  input  logic        word_valid,
  input  logic        word_first,
  input  logic [31:0] word,
  output logic [15:0] errors
);

  // each bit is checked against the two received 7 and 6 bits before it, so one wrong bit
  // counts three times; a burst's first 7 bits have no history and are not checked
  logic [6:0]  history;
  logic [38:0] stream;
  logic [31:0] wrong;
  logic [5:0]  count;

  always_comb begin
    stream = {word, history};
    count  = '0;
    for (int i = 0; i < 32; i++) begin
      wrong[i] = stream[7+i] != (stream[i] ^ stream[i+1]);
      if (word_first && i < 7) wrong[i] = 1'b0;
      count = count + 6'(wrong[i]);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      errors  <= '0;
    end else begin
      if (word_valid) history <= word[31:25];
      if (clear)
        errors <= '0;
      else if (enable && word_valid)
        errors <= (17'(errors) + 17'(count) > 17'hFFFF) ? 16'hFFFF : errors + 16'(count);
    end
  end

endmodule
