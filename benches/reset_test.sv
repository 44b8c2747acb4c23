// Reset test of quadclk_ctl: every output known from reset on
`timescale 1ps/1ps

module reset_test;

  localparam int DIV8_PERIOD = 1250;

  logic       clk_div8 = 1'b0, rst_n = 1'b1, dcc_dec = 1'b0, qec_dec = 1'b1;
  logic [3:0] reg_addr = 4'd1;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;

  logic [6:0] dcc_code, qec_code, dcc_trim, qec_trim;
  logic       dcc_az, qec_az, chop, cmp_clk, ctl_clk;
  logic [5:0] dcc_rise_b, dcc_fall_b, qec_i_b, qec_q_b;
  logic [7:0] reg_rdata;
  logic       load, locked, lol, cal_fail;

  quadclk_ctl dut (.*);

  always #(DIV8_PERIOD / 2) clk_div8 = ~clk_div8;

  // decisions that change on every comparator clock
  always @(posedge cmp_clk) begin
    dcc_dec <= ~dcc_dec;
    qec_dec <= dcc_dec;
  end

  int unknown_outputs = 0, samples = 0;
  int at_assert = 0, in_reset = 0, after_release = 0, at_reassert = 0;

  function automatic int unknown_bits();
    logic [85:0] outputs;
    int count = 0;
    outputs = {dcc_code, qec_code, dcc_trim, qec_trim, dcc_az, qec_az, chop, cmp_clk, ctl_clk,
               dcc_rise_b, dcc_fall_b, qec_i_b, qec_q_b, load, reg_rdata, locked, lol, cal_fail};
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample(inout int phase_count);
    int count;
    count = unknown_bits();
    phase_count += count;
    unknown_outputs += count;
    samples++;
  endtask

  initial begin
    // The flops start unknown, so the first assertion of rst_n is the test.
    #2000 rst_n = 1'b0;
    #1 sample(at_assert);
    repeat (4) begin
      @(negedge clk_div8);
      sample(in_reset);
    end

    // Both synchronisers release within two clk_div8 and two ctl_clk edges;
    // we watch the first ten ctl_clk cycles after that.
    rst_n = 1'b1;
    repeat (8 * 14) begin
      @(negedge clk_div8);
      sample(after_release);
    end

    // asserted again in the middle of a run, asynchronously
    @(posedge clk_div8);
    #300 rst_n = 1'b0;
    #1 sample(at_reassert);
    @(negedge clk_div8);
    sample(at_reassert);

    $display("samples = %0d", samples);
    $display("unknown_at_assert = %0d", at_assert);
    $display("unknown_in_reset = %0d", in_reset);
    $display("unknown_after_release = %0d", after_release);
    $display("unknown_at_reassert = %0d", at_reassert);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // the control clock must run after release
  int ctl_edges = 0;
  always @(posedge ctl_clk) if (rst_n) ctl_edges++;
  final $display("ctl_clk_edges = %0d", ctl_edges);

endmodule
