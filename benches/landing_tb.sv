// Where quadclk_ctl lands the QEC on measured detector tables, one case after another
`timescale 1ps/1fs

module landing_tb;
  import model_params::*;

  localparam int CODES = 127;

  // The DCC stand-in reads zero at code 0, which is where the path decks put ckt's
  // high time. Its comparator is auto-zeroed and what it leaves only moves the DCC
  // inside its band, so the stand-in has no offset.
  localparam real DCC_SLOPE_MV = 3.0;
  localparam real DCC_STEP_MV  = 1.3;
  localparam real DECISION_PS  = 35.0;

  // case under way
  string name;
  real   cmp_offset_mv, trim_step_mv, ripple_mv;
  real   direct_mv[CODES], exchanged_mv[CODES];
  int    case_count = 0, max_cycles = 4000;

  // device under test
  logic       rst_n = 1'b0;
  logic       clk_div8 = 1'b0;
  logic       dcc_dec = 1'b0, qec_dec = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;

  logic [6:0] dcc_code, qec_code, dcc_trim, qec_trim;
  logic       dcc_az, qec_az, chop, cmp_clk, ctl_clk;
  logic [5:0] dcc_rise_b, dcc_fall_b, qec_i_b, qec_q_b;
  logic [7:0] reg_rdata;
  logic       load, locked, lol, cal_fail;

  quadclk_ctl dut (.*);

  function automatic int signed sm_value(input logic [6:0] sm);
    return sm[6] ? -int'(sm[5:0]) : int'(sm[5:0]);
  endfunction

  // fin / 8 from the TSPC stages
  real half_ps = 0.0;
  initial begin
    wait (half_ps > 0.0);
    forever #(half_ps) clk_div8 = ~clk_div8;
  end

  // QEC detector: the table of the present code and exchange state, settled with
  // the nominal time constant
  real target_mv;
  rc_settle #(.SIDE (1)) u_rc (.target_mv, .tied (qec_az));

  always @(chop or qec_code or case_count) begin
    if (qec_code === 7'b1000000 || $isunknown(qec_code)) target_mv = 0.0;
    else target_mv = chop ? exchanged_mv[sm_value(qec_code) + 63] : direct_mv[sm_value(qec_code) + 63];
  end

  // Comparators. The ripple at the firing phase rides on the settled level and
  // flips with the exchange, as the signal does.
  real qec_in_mv, dcc_in_mv;
  always @(posedge cmp_clk) begin
    qec_in_mv = qec_az ? 0.0 : u_rc.level($realtime) + (chop ? -ripple_mv : ripple_mv);
    dcc_in_mv = dcc_az ? 0.0 : DCC_SLOPE_MV * sm_value(dcc_code);
    #DECISION_PS;
    qec_dec = qec_in_mv + cmp_offset_mv + $signed(qec_trim) * trim_step_mv > 0.0;
    dcc_dec = dcc_in_mv + $signed(dcc_trim) * DCC_STEP_MV > 0.0;
  end

  // one case from reset to locked
  task automatic run_case();
    int    cycles;
    string status;
    rst_n = 1'b0;
    repeat (3) @(posedge clk_div8);
    u_rc.preset(0.0);
    #100 rst_n = 1'b1;
    cycles = 0;
    while (!locked && !cal_fail && cycles < max_cycles) begin
      @(posedge ctl_clk);
      #1 cycles++;
    end
    status = locked ? "locked" : cal_fail ? "cal_fail" : "timeout";
    $display("landing %s %s cycles %0d dcc_code %0d qec_code %0d dcc_trim %0d qec_trim %0d", name,
             status, cycles, sm_value(dcc_code), sm_value(qec_code), $signed(dut.dcc_cal_trim),
             $signed(dut.qec_cal_trim));
  endtask

  // case file: "case NAME TAU_NS CMP_OFFSET_MV TRIM_STEP_MV RIPPLE_MV", then one line
  // "CODE DIRECT_MV EXCHANGED_MV" for every code from -63 to 63, and "end" last
  initial begin
    string path, word;
    real   fin, tau;
    int    fd, code;
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "landing_tb: no +cases=FILE");
    if (!$value$plusargs("fin_hz=%f", fin) || fin <= 0.0) $fatal(1, "landing_tb: no +fin_hz=RATE");
    void'($value$plusargs("max_cycles=%d", max_cycles));
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "landing_tb: cannot open %s", path);
    half_ps = 4.0e12 / fin;

    forever begin
      if ($fscanf(fd, "%s", word) != 1) $fatal(1, "landing_tb: the case file ends without 'end'");
      if (word == "end") break;
      if (word != "case") $fatal(1, "landing_tb: '%s' where a case starts", word);
      if ($fscanf(fd, "%s %f %f %f %f", name, tau, cmp_offset_mv, trim_step_mv, ripple_mv) != 5
          || tau <= 0.0 || trim_step_mv <= 0.0)
        $fatal(1, "landing_tb: bad head of a case after '%s'", name);
      for (int k = 0; k < CODES; k++)
        if ($fscanf(fd, "%d %f %f", code, direct_mv[k], exchanged_mv[k]) != 3 || code != k - 63)
          $fatal(1, "landing_tb: case %s, bad table line at code %0d", name, k - 63);
      qec_det_tau_ns = tau;
      case_count++;
      run_case();
    end
    $fclose(fd);
    $display("cases_done = %0d", case_count);
    $finish;
  end

endmodule
