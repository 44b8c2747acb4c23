// quadclk_ctl wrapped for ngspice d_cosim (Icarus, simulation="ivlng")
`timescale 1ps/1ps

// Port vectors, first SPICE node = left index:
//   cosim_in    = clk_div8 rst_n dcc_dec qec_dec
//   cosim_out_a = cmp_clk chop dcc_az qec_az dcc_trim[6:0] qec_trim[6:0]
//   cosim_out_b = dcc_rise_b[5:0] dcc_fall_b[5:0] qec_i_b[5:0] qec_q_b[5:0]
//                 load locked lol cal_fail ctl_clk settled
// The outputs take two vectors because the Icarus shim of d_cosim carries at
// most 32 bits a port. The instance lists the 48 output nodes in the order above
// and needs delay=1p, since the default output delay of d_cosim is 1 ns.
//
// settled is no logic output. It rises at the falling ctl_clk after the row of
// the log in which the codes have held for HOLD_CYCLES rows since their last
// change, or after row LAST_ROW, whichever comes first, so that the deck can end
// the run with `stop when`. The log is flushed before it rises. HOLD_CYCLES is
// one whole pair, so a pair has been read and held the codes.
//
// Preset: if preset.txt exists in the working folder, the loops start in
// tracking. Each line holds a name and a signed decimal, '#' starts a comment:
//   dcc_code  -3     DCC code
//   qec_code   5     QEC code
//   dcc_trim   2     DCC comparator trim after auto-zero
//   qec_trim  -7     QEC comparator trim after calibration
//   dcc_weight 18    DCC code weight, eighths of a trim step, as weighed
//   qec_weight 21    QEC code weight, eighths of a trim step, as weighed
// Missing names stay 0, and a missing weight keeps the logic's reset value.
// The preset drives the outputs from time 0 and is released where the logic
// leaves reset, at the second rising ctl_clk after rst_n rises. The loops act
// from the next edge on, starting a pair with its direct settling cycle.
//
// Log: ctl_log.txt, a header line, then one line per rising ctl_clk with the
// values set at that edge and the decisions read there:
//   time_ps dcc_code qec_code dcc_trim qec_trim chop dcc_dec qec_dec locked lol cal_fail state
// with state 0 wait, 1 auto-zero, 2 settle, 3 DCC search, 4 QEC search,
// 5 tracking, 6 calibration failed, 7 QEC offset measurement (after the QEC
// search and as a periodic refresh from tracking), 8 QEC code weighing, 9 DCC
// code weighing, 10 the DCC's probe again at the search's code.

module loop_cosim (
  input  wire [3:0]  cosim_in,
  output wire [17:0] cosim_out_a,
  output wire [29:0] cosim_out_b
);

  wire       clk_div8, rst_in, dcc_dec, qec_dec;
  wire [6:0] dcc_code, qec_code, dcc_trim, qec_trim;
  wire       dcc_az, qec_az, chop, cmp_clk, ctl_clk;
  wire [5:0] dcc_rise_b, dcc_fall_b, qec_i_b, qec_q_b;
  wire [7:0] reg_rdata;
  wire       load, locked, lol, cal_fail;
  logic      settle_due = 1'b0, settled = 1'b0;

  assign {clk_div8, rst_in, dcc_dec, qec_dec} = cosim_in;

  // Power-on reset for the first 1 ns, because the flops start unknown and a
  // deck may tie rst_n high from time 0.
  logic power_on_n = 1'b0;
  initial #1000 power_on_n = 1'b1;
  wire  rst_n = rst_in & power_on_n;

  assign cosim_out_a = {cmp_clk, chop, dcc_az, qec_az, dcc_trim, qec_trim};
  assign cosim_out_b = {dcc_rise_b, dcc_fall_b, qec_i_b, qec_q_b, load, locked, lol, cal_fail, ctl_clk,
                        settled};

  quadclk_ctl u_ctl (
    .clk_div8,
    .rst_n,
    .dcc_dec,
    .qec_dec,
    .dcc_code,
    .qec_code,
    .dcc_trim,
    .qec_trim,
    .dcc_az,
    .qec_az,
    .chop,
    .cmp_clk,
    .ctl_clk,
    .dcc_rise_b,
    .dcc_fall_b,
    .qec_i_b,
    .qec_q_b,
    .load,
    .reg_addr  (4'd0),
    .reg_wdata (8'd0),
    .reg_we    (1'b0),
    .reg_rdata,
    .locked,
    .lol,
    .cal_fail
  );

  function automatic logic [6:0] clamp7(input int value);
    return value > 63 ? 7'd63 : value < -64 ? 7'h40 : 7'(value);
  endfunction

  function automatic logic [5:0] magnitude(input int value);
    return 6'(value < 0 ? -value : value);
  endfunction

  // preset
  int    preset_fd, fields, value;
  int    dcc_code_p = 0, qec_code_p = 0, dcc_trim_p = 0, qec_trim_p = 0;
  int    dcc_weight_p = -1, qec_weight_p = -1;
  string line, name;
  logic [6:0] dcc_sm, qec_sm, dcc_value, qec_value, dcc_stored, qec_stored;
  logic [6:0] dcc_applied, qec_applied;
  logic [7:0] dcc_weight, qec_weight;
  logic [3:0] dcc_band, qec_band;
  logic [5:0] dcc_neg, dcc_pos, qec_neg, qec_pos;

  initial begin
    preset_fd = $fopen("preset.txt", "r");
    if (preset_fd != 0) begin
      while ($fgets(line, preset_fd) != 0) begin
        fields = $sscanf(line, "%s %d", name, value);
        if (fields == 2 && name.substr(0, 0) != "#") begin
          if (name == "dcc_code")      dcc_code_p = value;
          else if (name == "qec_code") qec_code_p = value;
          else if (name == "dcc_trim") dcc_trim_p = value;
          else if (name == "qec_trim") qec_trim_p = value;
          else if (name == "dcc_weight") dcc_weight_p = value;
          else if (name == "qec_weight") qec_weight_p = value;
          else $display("loop_cosim: unknown preset name %s", name);
        end
      end
      $fclose(preset_fd);
      if (dcc_code_p > 63 || dcc_code_p < -63 || qec_code_p > 63 || qec_code_p < -63)
        $display("loop_cosim: preset code out of range");
      if (dcc_weight_p > 255 || qec_weight_p > 255)
        $display("loop_cosim: preset weight out of range");
      // the logic's registers are not reset yet, so the bands come from the reset values
      dcc_weight = dcc_weight_p >= 0 ? 8'(dcc_weight_p) : u_ctl.u_dcc.WEIGHT_RESET;
      qec_weight = qec_weight_p >= 0 ? 8'(qec_weight_p) : u_ctl.u_qec.WEIGHT_RESET;
      dcc_band   = quadclk_band::band_delta_of(u_ctl.u_regs.DELTA_RESET[3:0], dcc_weight,
                                               u_ctl.u_dcc.ALLOWANCE);
      qec_band   = quadclk_band::band_delta_of(u_ctl.u_regs.DELTA_RESET[7:4], qec_weight,
                                               u_ctl.u_qec.ALLOWANCE);
      $display({"loop_cosim: preset dcc_code %0d qec_code %0d dcc_trim %0d qec_trim %0d ",
                "dcc_weight %0d qec_weight %0d dcc_band %0d qec_band %0d"},
               dcc_code_p, qec_code_p, dcc_trim_p, qec_trim_p, dcc_weight, qec_weight,
               dcc_band, qec_band);

      // The applied trims start in the first half of a pair.
      dcc_sm      = {dcc_code_p < 0, magnitude(dcc_code_p)};
      qec_sm      = {qec_code_p < 0, magnitude(qec_code_p)};
      dcc_neg     = dcc_code_p < 0 ? magnitude(dcc_code_p) : 6'd0;
      dcc_pos     = dcc_code_p < 0 ? 6'd0 : magnitude(dcc_code_p);
      qec_neg     = qec_code_p < 0 ? magnitude(qec_code_p) : 6'd0;
      qec_pos     = qec_code_p < 0 ? 6'd0 : magnitude(qec_code_p);
      dcc_value   = 7'(dcc_code_p);
      qec_value   = 7'(qec_code_p);
      dcc_stored  = 7'(dcc_trim_p);
      qec_stored  = 7'(qec_trim_p);
      dcc_applied = clamp7(dcc_trim_p + int'(dcc_band));
      qec_applied = clamp7(qec_trim_p + int'(qec_band));

      // Every register that tracking reads is held at its preset through reset.
      force u_ctl.u_seq.state = u_ctl.u_seq.TRACK;
      force u_ctl.u_seq.slot = 1'b0;
      force u_ctl.u_seq.phase = 1'b0;
      force u_ctl.u_seq.az = 1'b0;
      force u_ctl.u_dcc.code = dcc_value;
      force u_ctl.u_dcc.trim = dcc_stored;
      force u_ctl.u_dcc.az_done = 1'b1;
      force u_ctl.u_dcc.trim_out = dcc_applied;
      force u_ctl.u_qec.code = qec_value;
      force u_ctl.u_qec.trim = qec_stored;
      force u_ctl.u_qec.az_done = 1'b1;
      force u_ctl.u_qec.trim_out = qec_applied;
      force u_ctl.u_dcc.code_weight = dcc_weight;
      force u_ctl.u_qec.code_weight = qec_weight;
      force u_ctl.u_dcc_steer.code_sm = dcc_sm;
      force u_ctl.u_dcc_steer.neg_bus = dcc_neg;
      force u_ctl.u_dcc_steer.pos_bus = dcc_pos;
      force u_ctl.u_qec_steer.code_sm = qec_sm;
      force u_ctl.u_qec_steer.neg_bus = qec_neg;
      force u_ctl.u_qec_steer.pos_bus = qec_pos;

      // release in the time step where the logic leaves reset, after its flops
      @(posedge u_ctl.ctl_rst_n);
      release u_ctl.u_seq.state;
      release u_ctl.u_seq.slot;
      release u_ctl.u_seq.phase;
      release u_ctl.u_seq.az;
      release u_ctl.u_dcc.code;
      release u_ctl.u_dcc.trim;
      release u_ctl.u_dcc.az_done;
      release u_ctl.u_dcc.trim_out;
      release u_ctl.u_qec.code;
      release u_ctl.u_qec.trim;
      release u_ctl.u_qec.az_done;
      release u_ctl.u_qec.trim_out;
      release u_ctl.u_dcc.code_weight;
      release u_ctl.u_qec.code_weight;
      u_ctl.u_dcc.code_weight = dcc_weight;
      u_ctl.u_qec.code_weight = qec_weight;
      release u_ctl.u_dcc_steer.code_sm;
      release u_ctl.u_dcc_steer.neg_bus;
      release u_ctl.u_dcc_steer.pos_bus;
      release u_ctl.u_qec_steer.code_sm;
      release u_ctl.u_qec_steer.neg_bus;
      release u_ctl.u_qec_steer.pos_bus;
    end
  end

  // log
  // $fstrobe takes plain signals only in Icarus, so the columns are nets.
  wire signed [7:0] log_dcc_code = dcc_code[6] ? -8'(dcc_code[5:0]) : 8'(dcc_code[5:0]);
  wire signed [7:0] log_qec_code = qec_code[6] ? -8'(qec_code[5:0]) : 8'(qec_code[5:0]);
  wire signed [6:0] log_dcc_trim = dcc_trim;
  wire signed [6:0] log_qec_trim = qec_trim;
  wire        [3:0] log_state = u_ctl.state;
  int log_fd;

  initial begin
    log_fd = $fopen("ctl_log.txt", "w");
    $fdisplay(log_fd, "time_ps dcc_code qec_code dcc_trim qec_trim chop dcc_dec qec_dec locked lol cal_fail state");
  end

  // The line is printed after the edge's updates, with the decisions read at
  // the edge. Each edge flushes the line of the edge before.
  always @(posedge ctl_clk) begin
    $fflush(log_fd);
    $fstrobe(log_fd, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", $time,
             log_dcc_code, log_qec_code, log_dcc_trim, log_qec_trim,
             chop, dcc_dec, qec_dec, locked, lol, cal_fail, log_state);
  end

  // end of run
  localparam int HOLD_CYCLES = 4;
  localparam int LAST_ROW    = 16 + HOLD_CYCLES;

  // The row where the logic leaves reset counts as a change, because the first
  // pair starts there and is read four rows later.
  int               row = -1, last_change = 0;
  logic signed [7:0] row_dcc, row_qec;
  logic              running = 1'b0;

  always @(posedge ctl_clk) begin
    #1;
    row = row + 1;
    if (row > 0 && (log_dcc_code != row_dcc || log_qec_code != row_qec)) last_change = row;
    if (!running && u_ctl.ctl_rst_n === 1'b1) begin
      running = 1'b1;
      last_change = row;
    end
    row_dcc = log_dcc_code;
    row_qec = log_qec_code;
    if (row - last_change >= HOLD_CYCLES || row >= LAST_ROW) settle_due = 1'b1;
  end

  always @(negedge ctl_clk)
    if (settle_due && !settled) begin
      $fflush(log_fd);
      settled = 1'b1;
    end

  final $fclose(log_fd);

endmodule
