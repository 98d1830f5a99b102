// Registered decode of one 8-bit fine code to its 255 thermometer lines.
module dqslice_therm (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [7:0]   code,
  output logic [254:0] therm
);

  // line k (therm[k-1]) is on for every code of k or more
  logic [254:0] lines;

  always_comb begin
    for (int k = 1; k <= 255; k++) lines[k-1] = (code >= 8'(k));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) therm <= '0;
    else        therm <= lines;
  end

endmodule
