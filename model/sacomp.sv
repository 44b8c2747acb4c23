// sacomp: StrongARM comparator with SR latch, auto-zero tie and offset trim
`timescale 1ps/1fs

module sacomp
  import model_params::*;
#(
  parameter int SIDE = 0    // 0 DCC, 1 QEC, the column of cmp_offset_mv and cmp_trim_step_mv
) (
  input  logic       clk,
  input  logic       az,
  input  real        in_mv,
  input  logic [6:0] trim,
  input  real        extra_mv,
  input  int         seed,
  output logic       dec
);

  // The decision time is no entry of the parameter file. We take the tt
  // figure of the comparator bench, which is far inside half a control cycle.
  localparam real DECISION_PS = 35.0;

  int  state;
  bit  seeded = 1'b0;
  real noise_mv, sum_mv;

  initial dec = 1'b0;

  // The detector samples its output at the clock edge and we read it once the
  // latch has decided.
  always @(posedge clk) begin
    if (!seeded) state = seed;
    seeded = 1'b1;
    noise_mv = $dist_normal(state, 0, 1000000) / 1.0e6 * cmp_noise_mv;
    #DECISION_PS;
    sum_mv = (az ? 0.0 : in_mv) + cmp_offset_mv[SIDE] + extra_mv
           + $signed(trim) * cmp_trim_step_mv[SIDE] + noise_mv;
    dec = sum_mv > 0.0;
  end

endmodule
