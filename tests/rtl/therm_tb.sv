// Decode bench: every code step up and down changes exactly one thermometer line.
module therm_tb;

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic [7:0]   code = '0;
  logic [254:0] therm;
  logic [254:0] previous;
  int           errors = 0;
  int           steps = 0;

  dqslice_therm dut (.clk(clk), .rst_n(rst_n), .code(code), .therm(therm));

  always #8 clk = ~clk;

  task automatic step_to(input int next);
    previous = therm;
    code = 8'(next);
    @(posedge clk);
    #1;
    steps++;
    if ($countones(therm ^ previous) != 1) errors++;
    if ($countones(therm) != next) errors++;
    for (int k = 1; k <= 255; k++) if (therm[k-1] != (k <= next)) errors++;
  endtask

  initial begin
    #20 rst_n = 1'b1;
    @(posedge clk);
    #1;
    if (therm !== '0) errors++;
    for (int c = 1; c <= 255; c++) step_to(c);
    for (int c = 254; c >= 0; c--) step_to(c);
    $display("steps = %0d", steps);
    $display("errors = %0d", errors);
    $finish(0);
  end

endmodule
