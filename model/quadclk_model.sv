// The generator's model around the d_cosim wrapper of the logic, for whole runs
`timescale 1ps/1fs

module quadclk_model;
  import model_params::*;

  // run conditions from plusargs
  string path;
  real   fin = 0.0, duty = 0.5, q_skew_ps = 0.0;
  real   dcc_cmp_mv = 0.0, qec_cmp_mv = 0.0, dcc_det_mv = 0.0, qec_det_mv = 0.0;
  real   dcc_start_mv = 0.0, qec_start_mv = 0.0;
  int    seed = 1, max_cycles = 2000, until_lock = 1;

  logic rst_n = 1'b0;
  wire  clk_div8, dcc_dec, qec_dec;
  real  iq_error_ps, high_error_ps;

  // The logic's outputs are taken by name inside the wrapper, so that a bit
  // added to its output vectors changes nothing here.
  loop_cosim u_logic (
    .cosim_in    ({clk_div8, rst_n, dcc_dec, qec_dec}),
    .cosim_out_a (),
    .cosim_out_b ()
  );

  quadclk_analog u_analog (
    .fin_hz (fin), .duty, .q_skew_ps,
    .dcc_cmp_mv, .qec_cmp_mv, .dcc_det_mv, .qec_det_mv, .seed,
    .cmp_clk_in (u_logic.cmp_clk), .chop_in (u_logic.chop),
    .dcc_az_in (u_logic.dcc_az), .qec_az_in (u_logic.qec_az),
    .dcc_trim (u_logic.dcc_trim), .qec_trim (u_logic.qec_trim),
    .dcc_rise_b (u_logic.dcc_rise_b), .dcc_fall_b (u_logic.dcc_fall_b),
    .qec_i_b (u_logic.qec_i_b), .qec_q_b (u_logic.qec_q_b),
    .clk_div8, .dcc_dec, .qec_dec,
    .iq_error_ps, .high_error_ps
  );

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
    read(path);
    fin = fin_hz;
    void'($value$plusargs("fin_hz=%f", fin));
    void'($value$plusargs("duty=%f", duty));
    void'($value$plusargs("q_skew_ps=%f", q_skew_ps));
    void'($value$plusargs("cmp_noise_mv=%f", cmp_noise_mv));
    void'($value$plusargs("dcc_cmp_mv=%f", dcc_cmp_mv));
    void'($value$plusargs("qec_cmp_mv=%f", qec_cmp_mv));
    void'($value$plusargs("dcc_det_mv=%f", dcc_det_mv));
    void'($value$plusargs("qec_det_mv=%f", qec_det_mv));
    void'($value$plusargs("dcc_det_start_mv=%f", dcc_start_mv));
    void'($value$plusargs("qec_det_start_mv=%f", qec_start_mv));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("max_cycles=%d", max_cycles));
    void'($value$plusargs("until_lock=%d", until_lock));
    u_analog.u_dcc_det.preset(dcc_start_mv);
    u_analog.u_qec_det.preset(qec_start_mv);
    $display("model: fin %.4g Hz duty %.4f seed %0d", fin, duty, seed);
    $display("model: extra offsets dcc_cmp %.2f qec_cmp %.2f dcc_det %.2f qec_det %.2f mV",
             dcc_cmp_mv, qec_cmp_mv, dcc_det_mv, qec_det_mv);
    #3000 rst_n = 1'b1;
  end

  // one row a control cycle, beside the wrapper's ctl_log.txt
  int  log_fd, rows = 0;
  bit  lol_seen = 1'b0;
  real edge_ps;

  initial begin
    log_fd = $fopen("model_log.txt", "w");
    $fdisplay(log_fd, "time_ps iq_error_ps high_error_ps dcc_av_mv qec_av_mv dcc_signal_mv qec_signal_mv");
  end

  // What each comparator would read once its detector settles at the present
  // codes, before the extra offsets: the DCC with its detector's offset and
  // ripple, the QEC with the terms that change sign with the exchange, in the
  // direct state. The open-loop run of the whole deck gives the same two.
  real dcc_signal_mv, qec_signal_mv;
  always @* begin
    dcc_signal_mv = u_analog.u_dcc_det.signal_mv + dcc_det_offset_mv + dcc_det_ripple_mv;
    qec_signal_mv = u_analog.u_qec_det.gain * u_analog.u_qec_det.reading_ps + qec_det_ripple_mv;
  end

  always @(posedge u_logic.ctl_clk) begin
    edge_ps = $time;
    #2;
    $fdisplay(log_fd, "%0d %.4f %.4f %.4f %.4f %.4f %.4f", edge_ps, iq_error_ps, high_error_ps,
              u_analog.dcc_av_mv, u_analog.qec_av_mv, dcc_signal_mv, qec_signal_mv);
    rows++;
    if (u_logic.lol) lol_seen = 1'b1;
    if (rows >= max_cycles || (until_lock != 0 && (u_logic.locked || u_logic.cal_fail)))
      $finish;
  end

  final begin
    $fclose(log_fd);
    $display("model: rows %0d locked %b cal_fail %b lol_seen %b", rows, u_logic.locked,
             u_logic.cal_fail, lol_seen);
    $display("assert_failures = %0d", assert_failures);
  end

endmodule
