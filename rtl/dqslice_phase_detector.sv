// Alexander votes of one word's data and edge samples, none where the data does not change.
module dqslice_phase_detector (
  input  logic               [31:0] d,
  input  logic               [31:0] e,
  input  logic                      prev_ok,
  input  logic                      prev_d,
  input  logic                      prev_e,
  output logic signed        [6:0]  vote,
  output logic               [5:0]  transitions
);

  // e[i] lies between d[i] and d[i+1]; equal to d[i] means early (code up), to d[i+1] late
  function automatic logic [12:0] alexander(input logic [31:0] data, input logic [31:0] edges,
                                            input logic prev_ok, input logic prev_d,
                                            input logic prev_e);
    logic signed [6:0] sum;
    logic        [5:0] count;
    logic        [32:0] stream_d;
    logic        [32:0] stream_e;
    sum      = '0;
    count    = '0;
    stream_d = {data, prev_d};
    stream_e = {edges, prev_e};
    for (int i = 0; i < 32; i++) begin
      if (stream_d[i] != stream_d[i+1] && (i > 0 || prev_ok)) begin
        count = count + 1'b1;
        sum   = (stream_e[i] == stream_d[i]) ? sum + 7'sd1 : sum - 7'sd1;
      end
    end
    return {sum, count};
  endfunction

  assign {vote, transitions} = alexander(d, e, prev_ok, prev_d, prev_e);

endmodule
