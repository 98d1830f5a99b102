// Registered decode of one 8-bit fine code to its 255 thermometer lines.
module dqslice_therm (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [7:0]   code,
  output logic [254:0] therm
);

  // line k (therm[k-1]) is on for every code of k or more; the shift form costs Icarus half the
  // CPU of a loop of compares
  logic [255:0] ones;
  logic [254:0] lines;

  assign ones  = (256'(1) << code) - 256'(1);
  assign lines = ones[254:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) therm <= '0;
    else        therm <= lines;
  end

endmodule
