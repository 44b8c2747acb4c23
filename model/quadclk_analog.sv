// Block models connected as in the top netlist
`timescale 1ps/1fs

module quadclk_analog (
  // input clock and test conditions
  input  real        fin_hz,
  input  real        duty,
  input  real        q_skew_ps,
  input  real        dcc_cmp_mv, qec_cmp_mv, dcc_det_mv, qec_det_mv,
  input  int         seed,

  // logic boundary
  input  logic       cmp_clk_in,
  input  logic       chop_in,
  input  logic       dcc_az_in,
  input  logic       qec_az_in,
  input  logic [6:0] dcc_trim,
  input  logic [6:0] qec_trim,
  input  logic [5:0] dcc_rise_b, dcc_fall_b, qec_i_b, qec_q_b,
  output logic       clk_div8,
  output logic       dcc_dec,
  output logic       qec_dec,

  // observed
  output real        iq_error_ps,
  output real        high_error_ps
);

  real period_ps;
  always @* period_ps = fin_hz > 0.0 ? 1.0e12 / fin_hz : 0.0;

  // drivers
  logic [5:0] dr, df, qi, qq;
  logic       cmp_clk, chop, dcc_az, qec_az;

  bitdrv u_bitdrv (
    .dcc_rise_b, .dcc_fall_b, .qec_i_b, .qec_q_b,
    .cmp_clk_in, .chop_in, .dcc_az_in, .qec_az_in,
    .dcc_rise (dr), .dcc_fall (df), .qec_i (qi), .qec_q (qq),
    .cmp_clk, .chop, .dcc_az, .qec_az
  );

  // clock path
  real ckt_rise, ckt_fall, ckc_rise;
  real i_rise, i_fall, q_rise, q_fall, ib_rise, ib_fall, qb_rise, qb_fall;

  clock_in u_clock_in (
    .period_ps, .duty, .rise_code (dr), .fall_code (df),
    .ckt_rise_ps (ckt_rise), .ckt_fall_ps (ckt_fall), .ckc_rise_ps (ckc_rise),
    .high_error_ps
  );

  phase_path u_phase_path (
    .period_ps, .ckt_rise_ps (ckt_rise), .ckc_rise_ps (ckc_rise),
    .i_code (qi), .q_code (qq), .q_skew_ps, .check_clk (cmp_clk),
    .i_rise, .i_fall, .q_rise, .q_fall, .ib_rise, .ib_fall, .qb_rise, .qb_fall,
    .iq_error_ps
  );

  // detectors and comparators
  real dcc_av_mv, qec_av_mv;

  dcc_det u_dcc_det (
    .period_ps, .high_error_ps, .extra_mv (dcc_det_mv), .az (dcc_az), .cmp_clk,
    .out_mv (dcc_av_mv)
  );

  qec_det u_qec_det (
    .period_ps, .i_rise, .i_fall, .q_rise, .q_fall, .qb_rise, .qb_fall,
    .extra_mv (qec_det_mv), .chop, .az (qec_az), .cmp_clk, .out_mv (qec_av_mv)
  );

  sacomp #(.SIDE(0)) u_dcc_cmp (
    .clk (cmp_clk), .az (dcc_az), .in_mv (dcc_av_mv), .trim (dcc_trim),
    .extra_mv (dcc_cmp_mv), .seed (seed), .dec (dcc_dec)
  );

  // The QEC comparator draws its noise from a seed of its own.
  sacomp #(.SIDE(1)) u_qec_cmp (
    .clk (cmp_clk), .az (qec_az), .in_mv (qec_av_mv), .trim (qec_trim),
    .extra_mv (qec_cmp_mv), .seed (seed + 7919), .dec (qec_dec)
  );

  // control clock
  tspc_div8 u_tspc (.period_ps, .clk_div8);

endmodule
