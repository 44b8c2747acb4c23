// quadclk_ctl against two ideal comparators, for the lock rules around a refresh
`timescale 1ps/1ps

module refresh_lock_tb;

  localparam logic [3:0] TRACK   = 4'd5;
  localparam logic [3:0] MEASURE = 4'd7;

  logic       clk_div8 = 1'b0, rst_n = 1'b0, dcc_dec = 1'b0, qec_dec = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;

  logic [6:0] dcc_code, qec_code, dcc_trim, qec_trim;
  logic       dcc_az, qec_az, chop, cmp_clk, ctl_clk;
  logic [5:0] dcc_rise_b, dcc_fall_b, qec_i_b, qec_q_b;
  logic [7:0] reg_rdata;
  logic       load, locked, lol, cal_fail;

  quadclk_ctl dut (.*);

  always #625 clk_div8 = ~clk_div8;

  function automatic int sm_value(input logic [6:0] sm);
    return sm[6] ? -int'(sm[5:0]) : int'(sm[5:0]);
  endfunction

  // Comparator inputs in sixteenths of a trim step: the trim, an offset, and
  // each code's distance from its goal at a weight of trim steps a code. The
  // QEC's signal changes sign with the exchange, and a tied input reads 0.
  int dcc_weight = 6, qec_weight = 4, dcc_goal = 24, qec_goal = -8;
  int dcc_offset = 50, qec_offset = -70;

  always @(posedge cmp_clk) begin
    int dcc_in, qec_in;
    dcc_in = 16 * $signed(dcc_trim) + dcc_offset
           + (dcc_az ? 0 : dcc_weight * (16 * sm_value(dcc_code) - dcc_goal));
    qec_in = 16 * $signed(qec_trim) + qec_offset
           + (qec_az ? 0 : (chop ? -1 : 1) * qec_weight * (16 * sm_value(qec_code) - qec_goal));
    #100;
    dcc_dec = dcc_in > 0;
    qec_dec = qec_in > 0;
  end

  task automatic reg_write(input logic [3:0] addr, input logic [7:0] data);
    @(negedge ctl_clk);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ctl_clk);
    reg_we = 1'b0;
  endtask

  int cycles, refresh_cycles, refresh_rises, locked_cycles, changes, widened, last_code;
  logic was_locked;

  initial begin
    #3000 rst_n = 1'b1;
    wait (dut.ctl_rst_n === 1'b1);
    reg_write(4'd10, 8'd1);
    while (!locked && cycles < 2000) begin
      @(posedge ctl_clk);
      cycles++;
    end
    $display("locked_at = %0d", cycles);

    // A code now weighs 2.5 times what the weighing found, with the goal
    // halfway between codes, so that even the widened band holds no code.
    dcc_weight = 15;
    dcc_goal = 16 * sm_value(dcc_code) + 8;
    repeat (40) @(posedge ctl_clk);
    $display("lol = %0d", lol);

    // three refresh periods of hunting
    was_locked = locked;
    last_code = sm_value(dcc_code);
    for (int k = 0; k < 192; k++) begin
      @(posedge ctl_clk);
      #1;
      if (dut.state == MEASURE) refresh_cycles++;
      if (dut.state == MEASURE && locked && !was_locked) refresh_rises++;
      if (locked) locked_cycles++;
      if (sm_value(dcc_code) != last_code) changes++;
      last_code = sm_value(dcc_code);
      was_locked = locked;
    end
    widened = dut.dcc_widened;
    $display("refresh_cycles = %0d", refresh_cycles);
    $display("refresh_rises = %0d", refresh_rises);
    $display("locked_cycles = %0d", locked_cycles);
    $display("dcc_widened = %0d", widened);
    $display("dcc_changes = %0d", changes);
    $display("done");
    $finish;
  end

endmodule
