// PRBS bench: transmit bytes from the generator, and the checker on clean and corrupted words.
module prbs_tb;

  localparam int WORDS = 12;

  logic        clk_word = 1'b0;
  logic        clk250 = 1'b0;
  logic        rst_n = 1'b0;
  logic        tick;
  logic [7:0]  tx_d;
  logic        word_valid = 1'b0;
  logic        word_first = 1'b0;
  logic [31:0] word = '0;
  logic        clear = 1'b0;
  logic [15:0] errors;
  logic [31:0] sent [WORDS];

  dqslice_word_tick u_tick (.clk_word(clk_word), .rst_word_n(rst_n), .clk250(clk250),
                            .rst250_n(rst_n), .tick(tick));
  dqslice_tx_gearbox u_tx (.clk_word(clk_word), .rst_word_n(rst_n), .clk250(clk250),
                           .rst250_n(rst_n), .tick(tick), .tx_word(32'hFFFF_FFFF),
                           .prbs_en(1'b1), .tx_d(tx_d));
  dqslice_prbs_check u_check (.clk(clk_word), .rst_n(rst_n), .enable(1'b1), .clear(clear),
                              .word_valid(word_valid), .word_first(word_first), .word(word),
                              .errors(errors));

  always #2 clk250 = ~clk250;
  always @(posedge clk250) begin : word_clock
    int count;
    if (count % 2 == 0) clk_word <= ~clk_word;
    count = count + 1;
  end

  // transmit bytes in time order, bit 0 first
  initial begin
    int bytes;
    #30 rst_n = 1'b1;
    // first loaded byte comes with the first tick after the reset
    do @(posedge clk250); while (!tick);
    bytes = 0;
    while (bytes < 4 * WORDS) begin
      #0.5;
      sent[bytes / 4][8 * (bytes % 4) +: 8] = tx_d;
      bytes++;
      @(posedge clk250);
    end
    for (int w = 0; w < WORDS; w++) $display("tx_word = %08h", sent[w]);

    // checker on the same words, one burst, then one bit flipped in a second burst
    @(posedge clk_word);
    for (int w = 0; w < WORDS; w++) begin
      word <= sent[w];
      word_valid <= 1'b1;
      word_first <= (w == 0);
      @(posedge clk_word);
    end
    word_valid <= 1'b0;
    @(posedge clk_word);
    #1 $display("clean_errors = %0d", errors);
    clear <= 1'b1;
    @(posedge clk_word);
    clear <= 1'b0;
    for (int w = 0; w < WORDS; w++) begin
      word <= (w == 5) ? sent[w] ^ 32'h0000_0100 : sent[w];
      word_valid <= 1'b1;
      word_first <= (w == 0);
      @(posedge clk_word);
    end
    word_valid <= 1'b0;
    @(posedge clk_word);
    #1 $display("flipped_errors = %0d", errors);
    $finish(0);
  end

endmodule
