// Three TSPC divide-by-2 stages in series
`timescale 1ps/1fs

module tspc_div8 (
  input  real  period_ps,
  output logic clk_div8
);

  initial begin
    clk_div8 = 1'b0;
    wait (period_ps > 0.0);
    forever #(4.0 * period_ps) clk_div8 = ~clk_div8;
  end

endmodule
