// Tracking loop bench: the steps for a fixed sequence of word votes, with and without a block.
module track_tb;

  `include "dqslice_params.svh"

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              word_valid = 1'b0;
  logic signed [6:0] vote = '0;
  logic        [5:0] transitions = '0;
  logic              block_up = 1'b0;
  logic              block_down = 1'b0;
  logic              step_up, step_down, pinned;
  int                seed = 7;

  dqslice_track_loop dut (.clk(clk), .rst_n(rst_n), .run(1'b1), .word_valid(word_valid),
                          .vote(vote), .transitions(transitions), .kp(8'(TRACK_KP)),
                          .ki(8'(TRACK_KI)), .block_up(block_up), .block_down(block_down),
                          .step_up(step_up), .step_down(step_down), .pinned(pinned));

  always #8 clk = ~clk;

  initial begin
    int t, v;
    #20 rst_n = 1'b1;
    for (int word = 0; word < 400; word++) begin
      @(negedge clk);
      // votes lean up for 150 words, then down, with words without transitions between
      t = $urandom(seed) % 17;
      seed = seed + 1;
      v = (word < 150) ? t - 2 * ($urandom(seed) % (t / 3 + 1)) : 2 * ($urandom(seed) % (t / 3 + 1)) - t;
      seed = seed + 1;
      if (word % 7 == 3) t = 0;
      if (t == 0) v = 0;
      transitions = 6'(t);
      vote = 7'(v);
      word_valid = (word % 5 != 4);
      block_down = (word >= 300 && word < 330);
      @(posedge clk);
      #1 $display("word %0d %0d %0d %0d %0d %0d %0d %0d", word, word_valid, t, v, block_down,
                  step_up, step_down, pinned);
    end
    $finish(0);
  end

endmodule
