// Self-checking bench of quadclk_ctl closing both loops around the block models
`timescale 1ps/1fs

module logic_tb;
  import model_params::*;

  localparam int MAX_CYCLES = 2000;

  // A pair of decisions takes four control cycles, and a step or refresh waits
  // for the end of one.
  localparam int PAIR_CYCLES = 4;

  localparam logic [3:0] TRACK     = 4'd5;
  localparam logic [3:0] FAIL      = 4'd6;
  localparam logic [3:0] MEASURE   = 4'd7;
  localparam logic [3:0] WEIGH     = 4'd8;
  localparam logic [3:0] DCC_WEIGH = 4'd9;

  // test conditions
  real fin, duty = 0.5, q_skew_ps = 0.0;
  real dcc_cmp_mv = 0.0, qec_cmp_mv = 0.0, dcc_det_mv = 0.0, qec_det_mv = 0.0;
  int  seed = 1;

  // device under test
  logic       rst_n = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;

  logic       clk_div8, dcc_dec, qec_dec;
  logic [6:0] dcc_code, qec_code, dcc_trim, qec_trim;
  logic       dcc_az, qec_az, chop, cmp_clk, ctl_clk;
  logic [5:0] dcc_rise_b, dcc_fall_b, qec_i_b, qec_q_b;
  logic [7:0] reg_rdata;
  logic       load, locked, lol, cal_fail;
  real        iq_error_ps, high_error_ps;

  quadclk_ctl dut (.*);

  quadclk_analog u_analog (
    .fin_hz (fin), .duty, .q_skew_ps,
    .dcc_cmp_mv, .qec_cmp_mv, .dcc_det_mv, .qec_det_mv, .seed,
    .cmp_clk_in (cmp_clk), .chop_in (chop), .dcc_az_in (dcc_az), .qec_az_in (qec_az),
    .dcc_trim, .qec_trim, .dcc_rise_b, .dcc_fall_b, .qec_i_b, .qec_q_b,
    .clk_div8, .dcc_dec, .qec_dec,
    .iq_error_ps, .high_error_ps
  );

  function automatic int signed sm_value(input logic [6:0] sm);
    return sm[6] ? -int'(sm[5:0]) : int'(sm[5:0]);
  endfunction

  // loop figures at the running rate
  real period_ps, dcc_gain, qec_gain, pair_gain, dcc_lsb, qec_lsb, dcc_step, qec_step;

  task automatic loop_figures();
    real settle, held;
    period_ps = 1.0e12 / fin;
    dcc_gain  = dcc_det_gain * fin / fin_hz;
    qec_gain  = qec_det_gain * fin / fin_hz;
    dcc_lsb   = dcc_fall_ps[1];
    qec_lsb   = (qec_rise_ps[1] + qec_fall_ps[1]) / 2.0;
    dcc_step  = cmp_trim_step_mv[0];
    qec_step  = cmp_trim_step_mv[1];

    // Each exchange state lasts two control cycles and is read 1.5 cycles in.
    // The detector ends a state short of its level by the factor held, starts
    // the next from there, and is still short by settle at the decision, which
    // scales the signal of a pair.
    settle    = $exp(-96.0 * period_ps / (qec_det_tau_ns * 1.0e3));
    held      = $exp(-128.0 * period_ps / (qec_det_tau_ns * 1.0e3));
    pair_gain = 1.0 - 2.0 * settle / (1.0 + held);
  endtask

  // Goals in codes: where each loop's comparator input would be zero, from
  // the present code and the model's present error.
  function automatic real dcc_goal();
    real residue_mv;
    residue_mv = dcc_det_offset_mv + dcc_det_mv + dcc_det_ripple_mv + cmp_offset_mv[0]
               + dcc_cmp_mv + $signed(dut.dcc_cal_trim) * dcc_step;
    return sm_value(dcc_code) - (high_error_ps + residue_mv / dcc_gain) / dcc_lsb;
  endfunction

  function automatic real qec_goal();
    return sm_value(qec_code) - (u_analog.u_qec_det.reading_ps
           + qec_det_ripple_mv / (qec_gain * pair_gain)) / qec_lsb;
  endfunction

  // half widths of the dead bands in codes, at the deltas that the code
  // weighing set
  function automatic real dcc_band();
    return dut.u_dcc.band_delta * dcc_step / (dcc_gain * dcc_lsb);
  endfunction

  function automatic real qec_band();
    return (dut.u_qec.band_delta + 1.0) * qec_step / (qec_gain * pair_gain * qec_lsb);
  endfunction

  // one code's signal at each comparator, in trim steps
  function automatic real dcc_weight();
    return dcc_gain * dcc_lsb / dcc_step;
  endfunction

  function automatic real qec_weight();
    return qec_gain * pair_gain * qec_lsb / qec_step;
  endfunction

  // Each band must hold a code. The QEC's half width is delta plus the stored
  // trim's rounding (-0.5 to +1 steps), so at its narrowest it must reach half
  // a code. The DCC's dither of +-delta is centred by its auto-zero null, so
  // its whole width 2 x delta must reach one code. Neither may be wider than
  // the register's fraction of a code plus the weighing's rounding and the
  // allowance (1.75 steps for the QEC, 1.25 for the DCC).
  task automatic band_width_check(input string item);
    real dcc_units, qec_units, dcc_part, qec_part;
    dcc_units = dcc_weight();
    qec_units = qec_weight();
    dcc_part  = dut.dcc_fraction / 8.0;
    qec_part  = dut.qec_fraction / 8.0;
    check(item, (dut.u_qec.band_delta - 0.5) / qec_units >= 0.5
          && dut.u_qec.band_delta <= qec_part * qec_units + 1.75
          && dut.u_dcc.band_delta / dcc_units >= 0.5
          && dut.u_dcc.band_delta <= dcc_part * dcc_units + 1.25,
          $sformatf({"QEC delta %0d for a code of %.2f steps (weighed %0d / 8), band %.2f to %.2f codes; ",
                     "DCC delta %0d for a code of %.2f steps (weighed %0d / 8), band %.2f codes"},
                    dut.u_qec.band_delta, qec_units, dut.u_qec.code_weight,
                    (dut.u_qec.band_delta - 0.5) / qec_units, (dut.u_qec.band_delta + 1.0) / qec_units,
                    dut.u_dcc.band_delta, dcc_units, dut.u_dcc.code_weight,
                    dut.u_dcc.band_delta / dcc_units));
  endtask

  // Stored QEC trim against the offset it cancels, in trim steps. The offset
  // measurement leaves it within -0.5 to +1 steps.
  function automatic real band_error();
    return $signed(dut.qec_cal_trim) + (cmp_offset_mv[1] + qec_cmp_mv + qec_det_offset_mv
           + qec_det_mv) / qec_step;
  endfunction

  // placement of both goals before calibration
  task automatic place(input real dcc_at, input real qec_at);
    real high_ps, path_ps;
    high_ps = -(dcc_det_offset_mv + dcc_det_mv + dcc_det_ripple_mv) / dcc_gain;
    duty    = 0.5 + (high_ps - ckt_high_ps - dcc_lsb * dcc_at) / (duty_gain * period_ps);
    path_ps = (path_rise_ps[Q] + path_fall_ps[Q] + path_rise_ps[QB] + path_fall_ps[QB]) / 4.0
            - (path_rise_ps[I] + path_fall_ps[I]) / 2.0;
    q_skew_ps = -(high_ps + split_skew_ps + path_ps + qec_lsb * qec_at
                + qec_det_ripple_mv / (qec_gain * pair_gain));
  endtask

  // bookkeeping per ctl_clk cycle
  int cycle, last_change, track_cycle, lock_cycle;
  int prev_dcc, prev_qec, qec_steps, qec_up_steps;
  int failures = 0, bus_errors = 0, pair_errors = 0;
  int measure_start, measure_cycles, refreshes, first_refresh, longest_refresh;
  bit lock_dropped, measure_stepped, lol_seen;
  logic [2:0] prev_state;

  always @(posedge ctl_clk) begin
    #1;
    cycle++;
    if (sm_value(dcc_code) != prev_dcc || sm_value(qec_code) != prev_qec) begin
      last_change = cycle;
      // a code steps only where a new pair starts direct, unless it is forced
      if (chop && !dut.dcc_force && !dut.qec_force) pair_errors++;
    end
    if (sm_value(qec_code) != prev_qec) begin
      qec_steps++;
      if (sm_value(qec_code) > prev_qec) qec_up_steps++;
    end
    prev_dcc = sm_value(dcc_code);
    prev_qec = sm_value(qec_code);
    if (dut.state == TRACK && track_cycle < 0) track_cycle = cycle;
    if (locked && lock_cycle < 0) lock_cycle = cycle;
    if (lock_cycle > 0 && !locked) lock_dropped = 1'b1;
    if (lol) lol_seen = 1'b1;

    // offset measurements, after the QEC search and as refreshes from tracking
    if (dut.state == MEASURE && prev_state != MEASURE) begin
      measure_start = cycle;
      if (prev_state == TRACK) begin
        refreshes++;
        if (first_refresh < 0) first_refresh = cycle - track_cycle;
      end
    end
    if (dut.state == MEASURE && prev_state == MEASURE && (dut.dcc_value != dut.dcc_value_next
        || dut.qec_value != dut.qec_value_next) && !dut.dcc_force && !dut.qec_force)
      measure_stepped = 1'b1;
    if (dut.state != MEASURE && prev_state == MEASURE) begin
      measure_cycles = cycle - measure_start;
      if (refreshes > 0 && measure_cycles > longest_refresh) longest_refresh = measure_cycles;
    end
    prev_state = dut.state;

    // steering matches the sign-magnitude code
    if (!(dcc_code[6] ? (dcc_rise_b == dcc_code[5:0] && dcc_fall_b == 6'd0)
                      : (dcc_fall_b == dcc_code[5:0] && dcc_rise_b == 6'd0))) bus_errors++;
    if (!(qec_code[6] ? (qec_i_b == qec_code[5:0] && qec_q_b == 6'd0)
                      : (qec_q_b == qec_code[5:0] && qec_i_b == 6'd0))) bus_errors++;
    if (dcc_code == 7'b1000000 || qec_code == 7'b1000000) bus_errors++;
  end

  // helpers
  string name;

  task automatic check(input string item, input bit ok, input string detail);
    $display("check %s%s %s %s", name, item, ok ? "PASS" : "FAIL", detail);
    if (!ok) failures++;
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge ctl_clk);
    #2;
  endtask

  task automatic reg_write(input logic [3:0] addr, input logic [7:0] data);
    @(negedge ctl_clk);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ctl_clk);
    reg_we = 1'b0;
    reg_addr = 4'd0;
  endtask

  task automatic reg_read(input logic [3:0] addr, output logic [7:0] data);
    @(negedge ctl_clk);
    reg_addr = addr;
    #1 data = reg_rdata;
    reg_addr = 4'd0;
  endtask

  task automatic do_reset();
    rst_n = 1'b0;
    repeat (3) @(posedge clk_div8);
    #100 rst_n = 1'b1;
    track_cycle = -1;
    lock_cycle = -1;
    cycle = 0;
    last_change = 0;
    refreshes = 0;
    first_refresh = -1;
    longest_refresh = 0;
    lock_dropped = 1'b0;
    measure_stepped = 1'b0;
    lol_seen = 1'b0;
  endtask

  task automatic run_to_lock();
    int start;
    start = cycle;
    while (!locked && !cal_fail && cycle - start < MAX_CYCLES) cycles(1);
  endtask

  task automatic band_check(input string item);
    real error, margin;
    error  = band_error();
    margin = 3.0 * cmp_noise_mv / qec_step;
    check(item, error >= -0.5 - margin && error <= 1.0 + margin,
          $sformatf("stored trim %0d, offset %.2f mV", $signed(dut.qec_cal_trim),
                    cmp_offset_mv[1] + qec_cmp_mv + qec_det_offset_mv + qec_det_mv));
  endtask

  task automatic next_refresh(input int limit);
    int count, start;
    count = refreshes;
    start = cycle;
    while (refreshes == count && cycle - start < limit) cycles(1);
    while (dut.state == MEASURE && cycle - start < limit) cycles(1);
  endtask

  // calibration from reset, then 100 cycles of tracking
  task automatic converge();
    do_reset();
    lock_checks();
  endtask

  task automatic lock_checks();
    int lock_at;
    real dcc_error, qec_error;
    run_to_lock();
    lock_at = cycle;
    cycles(100);
    dcc_error = sm_value(dcc_code) - dcc_goal();
    qec_error = sm_value(qec_code) - qec_goal();
    check("_lock", locked && !cal_fail && lock_cycle > 0 && lock_cycle - track_cycle <= 40,
          $sformatf("track %0d lock %0d", track_cycle, lock_cycle));
    check("_hold", cycle - last_change >= 100 && locked && !lol,
          $sformatf("last code change %0d cycles ago", cycle - last_change));
    check("_dcc_code", dcc_error <= dcc_band() + 1.0 && dcc_error >= -dcc_band() - 1.0,
          $sformatf("code %0d goal %.3f", sm_value(dcc_code), dcc_goal()));
    check("_qec_code", qec_error <= qec_band() + 1.0 && qec_error >= -qec_band() - 1.0,
          $sformatf("code %0d goal %.3f trim %0d", sm_value(qec_code), qec_goal(),
                    $signed(qec_trim)));
    band_check("_band");
    band_width_check("_band_width");
    check("_measure_held", !measure_stepped, "codes held while the QEC offset is measured");
    $display("result %s cycles_to_lock = %0d measure_cycles = %0d iq_error_ps = %.3f dcc_band = %0d qec_band = %0d",
             name, lock_at, measure_cycles, iq_error_ps, dut.u_dcc.band_delta, dut.u_qec.band_delta);
  endtask

  // Figures that temperature, supply or rate move after calibration, as
  // factors on the parameter file's: comparator trim steps, code tables
  // (LSBs), detector gains, and the delays whose errors the loops correct.
  real base_step[2], base_dcc_rise[64], base_dcc_fall[64], base_qec_rise[64], base_qec_fall[64];
  real base_path_rise[4], base_path_fall[4];
  real base_high_ps, base_split_ps, base_dcc_gain, base_qec_gain;

  task automatic keep_figures();
    foreach (base_step[k]) base_step[k] = cmp_trim_step_mv[k];
    foreach (base_dcc_rise[k]) begin
      base_dcc_rise[k] = dcc_rise_ps[k];
      base_dcc_fall[k] = dcc_fall_ps[k];
      base_qec_rise[k] = qec_rise_ps[k];
      base_qec_fall[k] = qec_fall_ps[k];
    end
    foreach (base_path_rise[k]) begin
      base_path_rise[k] = path_rise_ps[k];
      base_path_fall[k] = path_fall_ps[k];
    end
    base_high_ps   = ckt_high_ps;
    base_split_ps  = split_skew_ps;
    base_dcc_gain  = dcc_det_gain;
    base_qec_gain  = qec_det_gain;
  endtask

  task automatic move_figures(input real step, input real lsb, input real gain,
                              input real delay);
    foreach (cmp_trim_step_mv[k]) cmp_trim_step_mv[k] = base_step[k] * step;
    foreach (dcc_rise_ps[k]) begin
      dcc_rise_ps[k] = base_dcc_rise[k] * lsb;
      dcc_fall_ps[k] = base_dcc_fall[k] * lsb;
      qec_rise_ps[k] = base_qec_rise[k] * lsb;
      qec_fall_ps[k] = base_qec_fall[k] * lsb;
    end
    foreach (path_rise_ps[k]) begin
      path_rise_ps[k] = base_path_rise[k] * delay;
      path_fall_ps[k] = base_path_fall[k] * delay;
    end
    ckt_high_ps   = base_high_ps * delay;
    split_skew_ps = base_split_ps * delay;
    dcc_det_gain  = base_dcc_gain * gain;
    qec_det_gain  = base_qec_gain * gain;
    loop_figures();
  endtask

  // Goals moved to the given fractions of a code past the code below them,
  // the DCC's first, since its high time moves the QEC's goal. A goal halfway
  // between codes is where a band narrower than a code shows.
  real dcc_frac = -1.0, qec_frac = -1.0;

  task automatic place_fractions();
    real shift;
    if (dcc_frac >= 0.0) begin
      shift = dcc_frac - (dcc_goal() - $floor(dcc_goal()));
      duty -= shift * dcc_lsb / (duty_gain * period_ps);
      #1;
    end
    if (qec_frac >= 0.0) begin
      shift = qec_frac - (qec_goal() - $floor(qec_goal()));
      q_skew_ps -= shift * qec_lsb;
      #1;
    end
  endtask

  // After a move ending at cycle moved_at, the codes settle within two refresh
  // periods and then hold for 300 cycles that include a refresh, with lol low
  // from the move on.
  task automatic track_checks(input string stage, input int moved_at);
    int settle_end, refresh_before;
    real dcc_error, qec_error;
    settle_end = moved_at + 2 * 64 * dut.refresh_period;
    while (cycle < settle_end) cycles(1);
    refresh_before = refreshes;
    cycles(300);
    dcc_error = sm_value(dcc_code) - dcc_goal();
    qec_error = sm_value(qec_code) - qec_goal();
    check({stage, "_settled"}, cycle - last_change >= 300 && refreshes > refresh_before && locked,
          $sformatf("last code change %0d cycles after the move, %0d refreshes in the hold, locked %b",
                    last_change - moved_at, refreshes - refresh_before, locked));
    check({stage, "_no_lol"}, !lol_seen && !lock_dropped, $sformatf("lol %b locked %b", lol_seen, locked));
    check({stage, "_codes"}, dcc_error <= dcc_band() + 1.0 && dcc_error >= -dcc_band() - 1.0
          && qec_error <= qec_band() + 1.0 && qec_error >= -qec_band() - 1.0,
          $sformatf("dcc code %0d goal %.3f band %0d, qec code %0d goal %.3f band %0d, widened %b%b",
                    sm_value(dcc_code), dcc_goal(), dut.u_dcc.band_delta, sm_value(qec_code),
                    qec_goal(), dut.u_qec.band_delta, dut.qec_widened, dut.dcc_widened));
  endtask

  // cases
  logic [7:0] data;
  int         dcc_before, qec_before, refresh_before, restart_chop, chop_at, moves;
  int         moved_at, release_at, held_code, first_code;
  real        dcc_at, qec_at, iq_before, step_scale, vdd_ratio, delay_ratio;
  string      test, mode;
  bit         on_dcc, moved;

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "logic_tb: no +params=FILE");
    read(path);
    if (!$value$plusargs("case=%s", test)) $fatal(1, "logic_tb: no +case=NAME");
    if (!$value$plusargs("name=%s", name)) name = test;
    fin = fin_hz;
    void'($value$plusargs("fin_hz=%f", fin));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("dcc_cmp_mv=%f", dcc_cmp_mv));
    void'($value$plusargs("qec_cmp_mv=%f", qec_cmp_mv));
    void'($value$plusargs("dcc_det_mv=%f", dcc_det_mv));
    void'($value$plusargs("qec_det_mv=%f", qec_det_mv));
    void'($value$plusargs("cmp_noise_mv=%f", cmp_noise_mv));
    if ($value$plusargs("dcc_step_scale=%f", step_scale)) cmp_trim_step_mv[0] *= step_scale;
    if ($value$plusargs("qec_step_scale=%f", step_scale)) cmp_trim_step_mv[1] *= step_scale;
    #1;
    loop_figures();
    dcc_at = 2.0;
    qec_at = -3.0;
    void'($value$plusargs("dcc_at=%f", dcc_at));
    void'($value$plusargs("qec_at=%f", qec_at));
    place(dcc_at, qec_at);
    void'($value$plusargs("duty=%f", duty));
    void'($value$plusargs("q_skew_ps=%f", q_skew_ps));
    void'($value$plusargs("dcc_frac=%f", dcc_frac));
    void'($value$plusargs("qec_frac=%f", qec_frac));
    keep_figures();
    $display("case %s: fin %.4g Hz duty %.5f q_skew %.3f ps, pair gain %.3f", name, fin, duty,
             q_skew_ps, pair_gain);

    if (test == "converge") converge();

    // DR-7: restart calibration in either chop state, offsets of either sign
    else if (test == "restart_chop") begin
      void'($value$plusargs("chop_at=%d", chop_at));
      converge();
      // The restart pulse is registered at the next edge, so we write it in the
      // last cycle of the other exchange state.
      for (int k = 0; k < PAIR_CYCLES && (chop === 1'(chop_at) || !dut.u_seq.slot); k++) cycles(1);
      @(negedge ctl_clk);
      reg_addr = 4'd9;
      reg_wdata = 8'h01;
      reg_we = 1'b1;
      @(posedge ctl_clk);
      #1 restart_chop = chop;
      @(negedge ctl_clk);
      reg_we = 1'b0;
      reg_addr = 4'd0;
      cycles(2);
      check("_restart", dut.state != TRACK && restart_chop == chop_at,
            $sformatf("restart taken in chop state %0d", restart_chop));
      track_cycle = -1;
      lock_cycle = -1;
      measure_stepped = 1'b0;
      run_to_lock();
      cycles(40);
      check("_relock", locked && !cal_fail && !lol && lock_cycle - track_cycle <= 40,
            $sformatf("track %0d lock %0d", track_cycle, lock_cycle));
      band_check("_band_after");
      check("_measure_held_after", !measure_stepped, "");
    end

    // a calibration that cannot succeed raises cal_fail and holds the codes
    else if (test == "cal_fail") begin
      do_reset();
      run_to_lock();
      dcc_before = sm_value(dcc_code);
      qec_before = sm_value(qec_code);
      cycles(50);
      check("_cal_fail", cal_fail && !locked && dut.state == FAIL,
            $sformatf("cal_fail %b state %0d at cycle %0d", cal_fail, dut.state, cycle));
      check("_hold", sm_value(dcc_code) == dcc_before && sm_value(qec_code) == qec_before
            && !dcc_az && !chop, $sformatf("dcc code %0d qec code %0d trims %0d %0d",
            sm_value(dcc_code), sm_value(qec_code), $signed(dcc_trim), $signed(qec_trim)));
      if ($value$plusargs("expect_dcc=%d", dcc_before))
        check("_dcc_code", sm_value(dcc_code) == dcc_before,
              $sformatf("dcc code %0d", sm_value(dcc_code)));
    end

    // register port: lol, freeze, force, restart, dead band
    else if (test == "registers") begin
      converge();
      duty -= 12.0 * dcc_lsb / (duty_gain * period_ps);
      cycles(40);
      check("_lol_on_run", lol && !locked, $sformatf("dcc code %0d", sm_value(dcc_code)));
      reg_read(4'd1, data);
      check("_status_read", data[1] && !data[0] && data[7:4] == TRACK, $sformatf("%b", data));

      // The last of the 12 steps must pass before lol can be cleared.
      while (cycle - last_change < PAIR_CYCLES + 1) cycles(1);
      reg_write(4'd1, 8'h02);
      cycles(2);
      check("_lol_clear", !lol, "");
      cycles(40);
      check("_relock", locked && !lol, $sformatf("dcc code %0d", sm_value(dcc_code)));

      reg_write(4'd0, 8'h01);
      dcc_before = sm_value(dcc_code);
      duty += 4.0 * dcc_lsb / (duty_gain * period_ps);
      cycles(30);
      check("_freeze", sm_value(dcc_code) == dcc_before,
            $sformatf("dcc code %0d", sm_value(dcc_code)));
      reg_write(4'd0, 8'h00);
      cycles(30);
      check("_unfreeze", sm_value(dcc_code) < dcc_before && locked,
            $sformatf("dcc code %0d goal %.3f", sm_value(dcc_code), dcc_goal()));

      reg_write(4'd3, 8'(-20));
      reg_write(4'd0, 8'h08);
      cycles(3);
      check("_force", sm_value(qec_code) == -20 && qec_i_b == 6'd20,
            $sformatf("qec code %0d", sm_value(qec_code)));
      reg_write(4'd0, 8'h00);
      cycles(80);
      check("_force_release", sm_value(qec_code) - qec_goal() <= qec_band() + 1.0
            && sm_value(qec_code) - qec_goal() >= -qec_band() - 1.0,
            $sformatf("qec code %0d goal %.3f", sm_value(qec_code), qec_goal()));

      reg_write(4'd9, 8'h01);
      cycles(2);
      check("_restart", dut.state != TRACK && !locked && sm_value(qec_code) == 0, "");
      run_to_lock();
      check("_restart_relock", locked, $sformatf("cycle %0d", cycle));

      reg_write(4'd8, 8'h44);
      reg_read(4'd8, data);
      check("_delta_register", data == 8'h44, $sformatf("%h", data));
    end

    // C-2: the search ends with the codes held and the trim at the midpoint,
    // checked by converge() for goals across one QEC step
    else if (test == "step") converge();

    // C-1: QEC offset drift after calibration, refresh timing
    else if (test == "drift") begin
      converge();
      while (cycle - track_cycle < 262 + PAIR_CYCLES) cycles(1);
      check("_refresh_first", first_refresh >= 256 && first_refresh <= 256 + PAIR_CYCLES
            && !measure_stepped && !lock_dropped,
            $sformatf("first refresh %0d cycles after tracking starts", first_refresh));
      for (int k = 0; k < 100 && dut.state == MEASURE; k++) cycles(1);

      // With the refresh off, 5 mV of drift widens the band and a 2-code move
      // of the goal goes unseen.
      reg_write(4'd10, 8'd0);
      reg_read(4'd10, data);
      qec_before = sm_value(qec_code);
      qec_det_mv += 5.0;
      q_skew_ps -= 2.0 * qec_lsb;
      cycles(300);
      check("_unseen", data == 8'd0 && sm_value(qec_code) == qec_before && locked
            && band_error() > 4.0, $sformatf("qec code %0d goal %.3f band error %.2f",
            sm_value(qec_code), qec_goal(), band_error()));

      // the next refresh restores the band and the code follows
      lock_dropped = 1'b0;
      reg_write(4'd10, 8'd1);
      next_refresh(200);
      cycles(40);
      check("_refresh", locked && !lol && !lock_dropped && !measure_stepped
            && sm_value(qec_code) - qec_goal() <= qec_band()
            && sm_value(qec_code) - qec_goal() >= -qec_band(),
            $sformatf("qec code %0d goal %.3f band %.2f, refresh %0d cycles",
                      sm_value(qec_code), qec_goal(), qec_band(), longest_refresh));
      band_check("_refreshed_band");

      // a frozen QEC holds off the refresh, which runs once it thaws
      reg_write(4'd0, 8'h02);
      refresh_before = refreshes;
      cycles(150);
      check("_refresh_frozen", refreshes == refresh_before,
            $sformatf("%0d refreshes", refreshes - refresh_before));
      reg_write(4'd0, 8'h00);
      cycles(10);
      check("_refresh_thawed", refreshes == refresh_before + 1 && locked, "");

      // an offset past the trim range ends the refresh with lol
      for (int k = 0; k < 100 && dut.state == MEASURE; k++) cycles(1);
      qec_before = $signed(dut.qec_cal_trim);
      qec_det_mv += 90.0;
      next_refresh(400);
      cycles(4);
      check("_refresh_limit_lol", lol && !locked && dut.state == TRACK
            && $signed(dut.qec_cal_trim) == qec_before,
            $sformatf("lol %b state %0d stored trim %0d", lol, dut.state,
                      $signed(dut.qec_cal_trim)));
    end

    // C-5: slow drifts raise no lol, 8 steps in a row do
    else if (test == "run") begin
      converge();

      // The drift starts with the goal at the band's edge, one step just taken,
      // so that each LSB of drift must give one step whatever the band's width.
      qec_steps = 0;
      for (int k = 0; k < 4 && qec_steps == 0; k++) begin
        q_skew_ps -= qec_lsb;
        cycles(40);
      end
      qec_steps = 0;
      qec_up_steps = 0;
      lock_dropped = 1'b0;
      for (int k = 0; k < 19; k++) begin
        q_skew_ps -= qec_lsb;
        cycles(40);
      end
      check("_qec_slow", !lol && !lock_dropped && qec_steps == 19 && qec_up_steps == 19,
            $sformatf("%0d steps, %0d up, lol %b", qec_steps, qec_up_steps, lol));
      dcc_before = sm_value(dcc_code);
      for (int k = 0; k < 19; k++) begin
        duty += dcc_lsb / (duty_gain * period_ps);
        cycles(40);
      end
      check("_dcc_slow", !lol && !lock_dropped && sm_value(dcc_code) == dcc_before - 19,
            $sformatf("dcc code %0d from %0d, lol %b", sm_value(dcc_code), dcc_before, lol));

      // A refresh can move the band edge by up to 1.5 trim steps, and with it
      // the code where the QEC settles, so the refresh is off for exact counts.
      reg_write(4'd10, 8'd0);
      q_skew_ps += qec_lsb;
      cycles(40);
      qec_steps = 0;
      q_skew_ps += 7.0 * qec_lsb;
      cycles(60);
      check("_qec_run7", !lol && locked && qec_steps == 7,
            $sformatf("%0d steps, lol %b", qec_steps, lol));
      qec_steps = 0;
      q_skew_ps += 8.0 * qec_lsb;
      cycles(60);
      check("_qec_run8_lol", lol && qec_steps == 8,
            $sformatf("%0d steps, lol %b", qec_steps, lol));
    end

    // the shortest refresh period still leaves 64 cycles after calibration
    else if (test == "refresh_min") begin
      do_reset();
      cycles(4);
      reg_write(4'd10, 8'd1);
      run_to_lock();
      while (refreshes < 2 && cycle - track_cycle < 200) cycles(1);
      check("", first_refresh >= 64 && first_refresh <= 64 + PAIR_CYCLES && refreshes == 2
            && locked && !lock_dropped && !measure_stepped,
            $sformatf("first refresh %0d cycles after tracking starts, %0d refreshes",
                      first_refresh, refreshes));
    end

    // L-5: DCC comparator drift after calibration, taken up by the QEC
    else if (test == "dcc_drift") begin
      converge();
      dcc_before = sm_value(dcc_code);
      iq_before = iq_error_ps;
      lol_seen = 1'b0;
      lock_dropped = 1'b0;
      dcc_cmp_mv += 5.0;
      cycles(200);
      moves = dcc_before - sm_value(dcc_code);
      check("_dcc_moved", moves >= 1, $sformatf("dcc code %0d from %0d", sm_value(dcc_code),
            dcc_before));
      check("_no_lol", !lol_seen && locked, $sformatf("lol %b locked %b", lol_seen, locked));
      check("_residue", iq_error_ps <= qec_band() * qec_lsb
            && iq_error_ps >= -qec_band() * qec_lsb,
            $sformatf("I-to-Q error %.3f ps (%.3f before), band %.3f ps", iq_error_ps,
                      iq_before, qec_band() * qec_lsb));
    end

    // T-1: calibrated where a code weighs 0.45 of what it does in tracking, as
    // at ss_cold against ss_hot (trim steps 1.7x, LSBs 0.77x). The offset that a
    // change of trim step leaves on the stored trims is the refresh's to cancel,
    // so the figures come back in eight parts, one after each refresh, as a
    // temperature change would over many refreshes.
    else if (test == "rescale") begin
      move_figures(1.7, 0.77, 1.0, 1.0);
      converge();
      lol_seen = 1'b0;
      lock_dropped = 1'b0;
      for (int k = 1; k <= 8; k++) begin
        next_refresh(400);
        move_figures(1.7 - 0.7 * k / 8.0, 0.77 + 0.23 * k / 8.0, 1.0, 1.0);
      end
      place_fractions();
      track_checks("", cycle);
    end

    // T-1: calibrated at the file's figures, then a code weighs twice as much
    // (trim steps 0.6x, LSBs 1.2x, in eight parts) with the goals halfway
    // between codes, where the DCC's band must widen, and back again with the
    // goals on codes, where a refresh must narrow both bands
    else if (test == "narrow") begin
      converge();
      lol_seen = 1'b0;
      lock_dropped = 1'b0;
      for (int k = 1; k <= 8; k++) begin
        next_refresh(400);
        move_figures(1.0 - 0.4 * k / 8.0, 1.0 + 0.2 * k / 8.0, 1.0, 1.0);
      end
      place_fractions();
      track_checks("", cycle);
      check("_widened", dut.dcc_widened, $sformatf("widened %b%b, bands %0d %0d",
            dut.qec_widened, dut.dcc_widened, dut.u_dcc.band_delta, dut.u_qec.band_delta));
      for (int k = 7; k >= 0; k--) begin
        next_refresh(400);
        move_figures(1.0 - 0.4 * k / 8.0, 1.0 + 0.2 * k / 8.0, 1.0, 1.0);
      end
      dcc_frac = 0.0;
      qec_frac = 0.0;
      place_fractions();
      track_checks("_back", cycle);
      check("_back_narrowed", !dut.dcc_widened && !dut.qec_widened,
            $sformatf("widened %b%b, bands %0d %0d", dut.qec_widened, dut.dcc_widened,
                      dut.u_dcc.band_delta, dut.u_qec.band_delta));
    end

    // T-1: calibrated at 4.8 GHz, tracking at 6.4 GHz, where the detectors'
    // gains are a third higher
    else if (test == "rate") begin
      converge();
      lol_seen = 1'b0;
      lock_dropped = 1'b0;
      fin = 6.4e9;
      loop_figures();
      #1;
      place_fractions();
      track_checks("", cycle);
    end

    // T-1: the supply moved after calibration by vdd_ratio. The detectors'
    // slopes are vdd over the period, and the trim ladder swings with vdd, so
    // gains and trim steps follow vdd. Delays, and with them the LSBs and the
    // clock path's own errors, move by 1.24 % for 1 % of vdd, the sensitivity of
    // the generator's delay in bench supply (0.184 ps/mV on 98.7 ps at ss_hot).
    // The offsets in mV, the input's duty and the Q skew stay.
    else if (test == "supply") begin
      if (!$value$plusargs("vdd_ratio=%f", vdd_ratio)) $fatal(1, "logic_tb: no +vdd_ratio");
      delay_ratio = 1.0 - 1.24 * (vdd_ratio - 1.0);
      converge();
      lol_seen = 1'b0;
      lock_dropped = 1'b0;
      move_figures(vdd_ratio, delay_ratio, vdd_ratio, delay_ratio);
      place_fractions();
      track_checks("", cycle);
    end

    // T-2: trim steps cut to a quarter after calibration, so that a code weighs
    // four times what it did and even the widened bands cannot hold one, with
    // both goals halfway between codes. The offsets are near zero, so that the
    // stored trims stay centred.
    else if (test == "hunt") begin
      converge();
      moved_at = cycle;
      move_figures(0.25, 1.0, 1.0, 1.0);
      place_fractions();
      while ((locked || !lol) && cycle - moved_at < 2 * 64 * dut.refresh_period) cycles(1);
      reg_read(4'd14, data);
      check("_lol", lol && !locked && data[1:0] != 2'b00,
            $sformatf("lol %b locked %b %0d cycles after the move, widened %b", lol, locked,
                      cycle - moved_at, data[1:0]));
    end

    // T-3: a loop forced or frozen from reset and released at release_at goes on
    // from its code, by a search step or by the weighing's move
    else if (test == "hold_from_reset") begin
      void'($value$plusargs("mode=%s", mode));
      on_dcc = mode == "force_dcc";
      held_code = 0;
      void'($value$plusargs("code=%d", held_code));
      release_at = 400;
      do_reset();
      while (dut.ctl_rst_n !== 1'b1) cycles(1);
      if (mode == "force_dcc") begin
        reg_write(4'd2, 8'(held_code));
        reg_write(4'd0, 8'h04);
      end else if (mode == "force_qec") begin
        reg_write(4'd3, 8'(held_code));
        reg_write(4'd0, 8'h08);
      end else if (mode == "freeze_qec") begin
        reg_write(4'd0, 8'h02);
      end else $fatal(1, "logic_tb: unknown mode %s", mode);
      moved = 1'b0;
      while (cycle < release_at) begin
        cycles(1);
        if ((on_dcc ? sm_value(dcc_code) : sm_value(qec_code)) != held_code) moved = 1'b1;
      end
      check("_held", !moved && dut.state != TRACK && !cal_fail,
            $sformatf("code %0d, state %0d at cycle %0d", on_dcc ? sm_value(dcc_code)
                      : sm_value(qec_code), dut.state, cycle));
      reg_write(4'd0, 8'h00);
      while ((on_dcc ? sm_value(dcc_code) : sm_value(qec_code)) == held_code
             && cycle < release_at + 600) cycles(1);
      first_code = on_dcc ? sm_value(dcc_code) : sm_value(qec_code);
      check("_release", first_code == held_code + 1 || first_code == held_code - 1
            || ((first_code == held_code + 4 || first_code == held_code - 4)
                && dut.state == (on_dcc ? DCC_WEIGH : WEIGH)),
            $sformatf("first change from %0d to %0d at cycle %0d, state %0d", held_code,
                      first_code, cycle, dut.state));
      lock_checks();
    end

    // T-3: a force or freeze inside a weighing pass holds the code there, and
    // the pass waits. A forced code stays where the force put it, the frozen
    // one returns with its pass.
    else if (test == "hold_in_weighing") begin
      void'($value$plusargs("mode=%s", mode));
      on_dcc = mode == "force_dcc";
      void'($value$plusargs("code=%d", held_code));
      do_reset();
      while (dut.state != (on_dcc ? DCC_WEIGH : WEIGH) && !cal_fail && cycle < MAX_CYCLES)
        cycles(1);
      if (mode == "force_dcc") begin
        reg_write(4'd2, 8'(held_code));
        reg_write(4'd0, 8'h04);
      end else if (mode == "freeze_qec") begin
        reg_write(4'd0, 8'h02);
        held_code = sm_value(qec_code);
      end else $fatal(1, "logic_tb: unknown mode %s", mode);
      release_at = cycle + 100;
      moved = 1'b0;
      while (cycle < release_at) begin
        cycles(1);
        if ((on_dcc ? sm_value(dcc_code) : sm_value(qec_code)) != held_code) moved = 1'b1;
      end
      check("_held", !moved && dut.state == (on_dcc ? DCC_WEIGH : WEIGH),
            $sformatf("code %0d, state %0d at cycle %0d", on_dcc ? sm_value(dcc_code)
                      : sm_value(qec_code), dut.state, cycle));
      reg_write(4'd0, 8'h00);
      while ((on_dcc ? sm_value(dcc_code) : sm_value(qec_code)) == held_code
             && cycle < release_at + 600) cycles(1);
      first_code = on_dcc ? sm_value(dcc_code) : sm_value(qec_code);
      check("_release", on_dcc ? first_code - held_code <= 1 && held_code - first_code <= 1
                               : first_code == dut.u_qec.weigh_home,
            $sformatf("first change from %0d to %0d at cycle %0d, state %0d", held_code,
                      first_code, cycle, dut.state));
      lock_checks();
    end

    else $fatal(1, "logic_tb: unknown case %s", test);

    $display("pair_errors = %0d", pair_errors);
    $display("bus_errors = %0d", bus_errors);
    $display("assert_failures = %0d", assert_failures);
    $display("case_done %s failures = %0d", name, failures);
    $finish;
  end

endmodule
