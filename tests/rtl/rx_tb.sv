// Receive path bench: deser bytes through the FIFO into words at several offsets and rclk phases.
module rx_tb;

  `include "dqslice_params.svh"

  logic        clk250 = 1'b0;
  logic        rst_n = 1'b1;
  logic        rclk = 1'b0;
  logic [7:0]  rx_d = '0;
  logic [7:0]  rx_e = '0;
  logic        rx_tog = 1'b0;
  logic [4:0]  bit_offset = '0;
  logic        align_req = 1'b0;

  logic        byte_valid, writing;
  logic [7:0]  byte_d, byte_e;
  logic        idle, word_tog, word_first, word_prev_ok, word_prev_d, word_prev_e;
  logic [31:0] word_d, word_e;
  logic        master_count, align_tog, align_found;
  logic [4:0]  align_offset;

  dqslice_rx_fifo u_fifo (.rclk(rclk), .rst_n(rst_n), .rx_d(rx_d), .rx_e(rx_e), .rx_tog(rx_tog),
                          .clk250(clk250), .rst250_n(rst_n), .byte_valid(byte_valid),
                          .byte_d(byte_d), .byte_e(byte_e), .writing(writing));
  dqslice_rx_gearbox u_rx (.clk250(clk250), .rst250_n(rst_n), .byte_valid(byte_valid),
                           .byte_d(byte_d), .byte_e(byte_e), .writing(writing),
                           .bit_offset(bit_offset),
                           .align_req(align_req), .idle(idle), .word_tog(word_tog),
                           .word_d(word_d), .word_e(word_e), .word_first(word_first),
                           .word_prev_ok(word_prev_ok), .word_prev_d(word_prev_d),
                           .word_prev_e(word_prev_e), .master_count(master_count),
                           .align_tog(align_tog), .align_found(align_found),
                           .align_offset(align_offset));

  always #2 clk250 = ~clk250;

  // EXPECTED WORDS
  logic [31:0] expect_d [$];
  logic [31:0] expect_e [$];
  logic        expect_first [$];
  int          received = 0;
  int          word_errors = 0;
  int          first_errors = 0;
  int          extra_words = 0;

  always @(word_tog) begin
    if (rst_n) begin
      received++;
      if (expect_d.size() == 0) begin
        extra_words++;
      end else begin
        if (word_d !== expect_d.pop_front()) word_errors++;
        if (word_e !== expect_e.pop_front()) word_errors++;
        if (word_first !== expect_first.pop_front()) first_errors++;
      end
    end
  end

  // DESER
  // one byte a rclk rise, outputs 0.4 ns after it, rclk stops low after the last fall
  // Icarus keeps queues at module level only
  logic [7:0] bytes_d [$];
  logic [7:0] bytes_e [$];
  logic       samples_d [$];
  logic       samples_e [$];

  task automatic deliver(input real phase_ns);
    // rclk starts at the given phase against clk250's rising edge
    @(posedge clk250);
    #(phase_ns);
    // the first rise hands out the byte left from the burst before
    while (bytes_d.size() != 0) begin
      rclk = 1'b1;
      #0.4;
      rx_d   = bytes_d.pop_front();
      rx_e   = bytes_e.pop_front();
      rx_tog = ~rx_tog;
      #1.6;
      rclk = 1'b0;
      #2.0;
    end
  endtask

  // a burst's samples: lead samples of zeros, the words, 16 postamble zeros, whole bytes
  task automatic burst(input int lead, input int words, input real phase_ns, input int seed,
                       input bit aligned);
    logic [31:0] data, edges;
    logic [7:0]  byte_of_d, byte_of_e;
    int          state;
    state = seed;
    bytes_d.push_back(8'hA5);
    bytes_e.push_back(8'h3C);
    for (int i = 0; i < lead; i++) begin
      samples_d.push_back(1'b0);
      samples_e.push_back(i[0]);
    end
    for (int w = 0; w < words; w++) begin
      state = state * 1103515245 + 12345;
      data  = aligned ? ALIGN_WORD[31:0] : 32'(state);
      state = state * 1103515245 + 12345;
      edges = 32'(state);
      for (int i = 0; i < 32; i++) begin
        samples_d.push_back(data[i]);
        samples_e.push_back(edges[i]);
      end
      expect_d.push_back(data);
      expect_e.push_back(edges);
      expect_first.push_back(w == 0);
    end
    for (int i = 0; i < 16 || samples_d.size() % 8 != 0; i++) begin
      samples_d.push_back(1'b0);
      samples_e.push_back(1'b0);
    end
    while (samples_d.size() != 0) begin
      for (int i = 0; i < 8; i++) begin
        byte_of_d[i] = samples_d.pop_front();
        byte_of_e[i] = samples_e.pop_front();
      end
      bytes_d.push_back(byte_of_d);
      bytes_e.push_back(byte_of_e);
    end
    bit_offset = 5'(lead);
    deliver(phase_ns);
    #200;
  endtask

  initial begin
    // the rclk flops reset on the falling edge of rst_n, since rclk is stopped
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    #20;
    burst(3, 4, 0.7, 1, 1'b0);
    burst(15, 1, 2.9, 2, 1'b0);
    burst(0, 2, 3.9, 3, 1'b0);
    burst(7, 1, 1.9, 4, 1'b0);
    burst(9, 5, 0.1, 5, 1'b0);
    burst(23, 2, 3.3, 8, 1'b0);
    burst(31, 1, 2.6, 9, 1'b0);
    $display("words_expected = %0d", received + expect_d.size() - extra_words);
    $display("words_received = %0d", received);
    $display("word_errors = %0d", word_errors);
    $display("first_errors = %0d", first_errors);
    $display("extra_words = %0d", extra_words);

    // alignment search on a training burst, the assembly at offset 0 meanwhile
    align_req = 1'b1;
    expect_d.delete();
    expect_e.delete();
    expect_first.delete();
    burst(11, 3, 1.3, 6, 1'b1);
    $display("align_found = %0d", align_found);
    $display("align_offset = %0d", align_offset);
    burst(2, 3, 2.3, 7, 1'b1);
    $display("align_found = %0d", align_found);
    $display("align_offset = %0d", align_offset);
    burst(27, 3, 0.6, 10, 1'b1);
    $display("align_found = %0d", align_found);
    $display("align_offset = %0d", align_offset);
    $display("idle = %0d", idle);
    $finish(0);
  end

endmodule
