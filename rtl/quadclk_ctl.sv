// Control logic of the quadrature clock generator.
// It divides the fin/8 clock to ctl_clk (fin/64), auto-zeroes both comparators
// and then runs the DCC and QEC loops on pairs of decisions, the DCC search
// and its code weighing first, the QEC search, code weighing and offset
// measurement next, then both
// tracking inside their dead bands with a periodic QEC offset refresh.
// Codes, trims and chop change on rising ctl_clk and the comparators fire on its
// falling edge (rising cmp_clk). A pair takes four cycles, and only the firing
// 1.5 cycles after each change is read, at the next rising edge.

module quadclk_ctl (
  input  logic       clk_div8,
  input  logic       rst_n,
  input  logic       dcc_dec,
  input  logic       qec_dec,

  output logic [6:0] dcc_code,
  output logic [6:0] qec_code,
  output logic [6:0] dcc_trim,
  output logic [6:0] qec_trim,
  output logic       dcc_az,
  output logic       qec_az,
  output logic       chop,
  output logic       cmp_clk,
  output logic       ctl_clk,

  output logic [5:0] dcc_rise_b,
  output logic [5:0] dcc_fall_b,
  output logic [5:0] qec_i_b,
  output logic [5:0] qec_q_b,
  output logic       load,

  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  output logic       locked,
  output logic       lol,
  output logic       cal_fail
);

  // clock and reset
  logic ctl_rst_n;

  quadclk_div8 u_div8 (
    .clk_div8,
    .rst_n,
    .ctl_clk,
    .ctl_rst_n
  );

  assign cmp_clk = ~ctl_clk;

  // registers
  logic       dcc_freeze, qec_freeze, dcc_force, qec_force;
  logic [6:0] dcc_force_code, qec_force_code;
  logic [3:0] dcc_fraction, qec_fraction, dcc_band, qec_band;
  logic [7:0] refresh_period, dcc_weight, qec_weight;
  logic       restart, lol_clear;
  logic [3:0] state;

  logic signed [6:0] dcc_value, qec_value, dcc_value_next, qec_value_next;
  logic signed [6:0] dcc_cal_trim, qec_cal_trim;
  logic       dcc_widened, qec_widened;

  quadclk_regs u_regs (
    .clk       (ctl_clk),
    .rst_n     (ctl_rst_n),
    .reg_addr,
    .reg_wdata,
    .reg_we,
    .reg_rdata,
    .locked,
    .lol,
    .cal_fail,
    .state,
    .dcc_code  (dcc_value),
    .qec_code  (qec_value),
    .dcc_trim  (dcc_cal_trim),
    .qec_trim  (qec_cal_trim),
    .dcc_freeze,
    .qec_freeze,
    .dcc_force,
    .qec_force,
    .dcc_force_code,
    .qec_force_code,
    .dcc_fraction,
    .qec_fraction,
    .dcc_weight,
    .qec_weight,
    .dcc_band,
    .qec_band,
    .dcc_widened,
    .qec_widened,
    .refresh_period,
    .restart,
    .lol_clear
  );

  // sequencer
  logic decide, phase, phase_next, az, autozero;
  logic dcc_search, dcc_track, qec_search, qec_track;
  logic hold, weigh_start, weigh_end, measure, measure_next, dcc_offset_next, qec_offset_next;
  logic dcc_weigh_start, dcc_weigh_end, dcc_measure, dcc_measure_next;
  logic dcc_az_done, qec_az_done, dcc_search_done, qec_search_done;
  logic dcc_measure_done, dcc_measure_fail, qec_measure_done, qec_measure_fail;
  logic dcc_hunting, qec_hunting;
  logic dcc_stop, qec_stop, dcc_refresh_probe;
  logic dcc_limit, qec_limit, dcc_at_limit, qec_at_limit, dcc_run_long, qec_run_long;
  logic code_change, refresh_block;

  assign code_change   = dcc_value_next != dcc_value || qec_value_next != qec_value;
  assign refresh_block = qec_freeze || qec_force || dcc_force;
  assign dcc_stop      = dcc_freeze || dcc_force;
  assign qec_stop      = qec_freeze || qec_force;

  // the DCC probes in a refresh only to see whether its band can narrow
  assign dcc_refresh_probe = dcc_widened && !dcc_freeze;

  quadclk_seq u_seq (
    .clk    (ctl_clk),
    .rst_n  (ctl_rst_n),
    .restart,
    .lol_clear,
    .dcc_az_done,
    .qec_az_done,
    .dcc_search_done,
    .qec_search_done,
    .dcc_measure_done,
    .dcc_measure_fail,
    .dcc_hunting,
    .qec_hunting,
    .dcc_stop,
    .qec_stop,
    .dcc_refresh_probe,
    .dcc_limit,
    .qec_limit,
    .dcc_at_limit,
    .qec_at_limit,
    .dcc_run_long,
    .qec_run_long,
    .qec_measure_done,
    .qec_measure_fail,
    .code_change,
    .refresh_period,
    .refresh_block,
    .state,
    .decide,
    .phase,
    .phase_next,
    .az,
    .autozero,
    .dcc_search,
    .dcc_track,
    .qec_search,
    .qec_track,
    .hold,
    .dcc_weigh_start,
    .dcc_weigh_end,
    .dcc_measure,
    .dcc_measure_next,
    .weigh_start,
    .weigh_end,
    .measure,
    .measure_next,
    .dcc_offset_next,
    .qec_offset_next,
    .locked,
    .lol,
    .cal_fail
  );

  assign dcc_az = az;
  assign qec_az = az;
  assign chop   = phase;

  // loops
  quadclk_search #(.CHOPPED(1'b0)) u_dcc (
    .clk             (ctl_clk),
    .rst_n           (ctl_rst_n),
    .restart,
    .dec             (dcc_dec),
    .autozero,
    .search          (dcc_search),
    .track           (dcc_track),
    .hold,
    .measure         (dcc_measure),
    .measure_next    (dcc_measure_next),
    .measure_restart (code_change),
    .weigh_start     (dcc_weigh_start),
    .weigh_end       (dcc_weigh_end),
    .decide,
    .phase,
    .phase_next,
    .offset_next     (dcc_offset_next),
    .band_fraction   (dcc_fraction),
    .freeze          (dcc_freeze),
    .force_en        (dcc_force),
    .force_code      (dcc_force_code),
    .code            (dcc_value),
    .code_next       (dcc_value_next),
    .trim            (dcc_cal_trim),
    .trim_out        (dcc_trim),
    .az_done         (dcc_az_done),
    .search_done     (dcc_search_done),
    .measure_done    (dcc_measure_done),
    .measure_fail    (dcc_measure_fail),
    .limit_hit       (dcc_limit),
    .at_limit        (dcc_at_limit),
    .run_long        (dcc_run_long),
    .hunting         (dcc_hunting),
    .widened         (dcc_widened),
    .code_weight     (dcc_weight),
    .band_delta      (dcc_band)
  );

  quadclk_search #(.CHOPPED(1'b1)) u_qec (
    .clk             (ctl_clk),
    .rst_n           (ctl_rst_n),
    .restart,
    .dec             (qec_dec),
    .autozero,
    .search          (qec_search),
    .track           (qec_track),
    .hold,
    .measure         (measure),
    .measure_next    (measure_next),
    .measure_restart (code_change),
    .weigh_start,
    .weigh_end,
    .decide,
    .phase,
    .phase_next,
    .offset_next     (qec_offset_next),
    .band_fraction   (qec_fraction),
    .freeze          (qec_freeze),
    .force_en        (qec_force),
    .force_code      (qec_force_code),
    .code            (qec_value),
    .code_next       (qec_value_next),
    .trim            (qec_cal_trim),
    .trim_out        (qec_trim),
    .az_done         (qec_az_done),
    .search_done     (qec_search_done),
    .measure_done    (qec_measure_done),
    .measure_fail    (qec_measure_fail),
    .limit_hit       (qec_limit),
    .at_limit        (qec_at_limit),
    .run_long        (qec_run_long),
    .hunting         (qec_hunting),
    .widened         (qec_widened),
    .code_weight     (qec_weight),
    .band_delta      (qec_band)
  );

  // load steering
  // A positive DCC code loads the falling-edge cell, a positive QEC code the Q cells.
  logic bus_update, dcc_change, qec_change;

  quadclk_steer u_dcc_steer (
    .clk       (ctl_clk),
    .rst_n     (ctl_rst_n),
    .update    (bus_update),
    .code_next (dcc_value_next),
    .code_sm   (dcc_code),
    .neg_bus   (dcc_rise_b),
    .pos_bus   (dcc_fall_b),
    .change    (dcc_change)
  );

  quadclk_steer u_qec_steer (
    .clk       (ctl_clk),
    .rst_n     (ctl_rst_n),
    .update    (bus_update),
    .code_next (qec_value_next),
    .code_sm   (qec_code),
    .neg_bus   (qec_i_b),
    .pos_bus   (qec_q_b),
    .change    (qec_change)
  );

  // code loading
  // The code latches beside the cells take the buses while load is high, in
  // each cell's quiet phase. load rises with a bus change and stays high for
  // that cycle, and the latches see it through a delay longer than the bits'
  // skew, so the new code reaches the cells well ahead of the firing that the
  // pair reads 1.5 cycles later. The buses change at most every third cycle,
  // so a latch never sees the bits move while load is high. Steps come a pair
  // apart, so only a forced code or a restart can wait here, for up to two
  // cycles.
  logic [1:0] bus_age;

  assign bus_update = bus_age == 2'd2;

  always_ff @(posedge ctl_clk or negedge ctl_rst_n)
    if (!ctl_rst_n) begin
      bus_age <= 2'd2;
      load    <= 1'b0;
    end else begin
      bus_age <= dcc_change || qec_change ? 2'd0 : bus_age + {1'b0, bus_age != 2'd2};
      load    <= dcc_change || qec_change;
    end

endmodule
