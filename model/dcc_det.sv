// dcc_det: differential RC average of ckt and ckc
`timescale 1ps/1fs

module dcc_det
  import model_params::*;
(
  input  real  period_ps,
  input  real  high_error_ps,
  input  real  extra_mv,
  input  logic az,
  input  logic cmp_clk,
  output real  out_mv
);

  // The average's slope is vdd over the period, so the gain follows the rate.
  real gain, signal_mv, target_mv;
  always @* begin
    gain      = dcc_det_gain * (1.0e12 / fin_hz) / period_ps;
    signal_mv = gain * high_error_ps;
    target_mv = signal_mv + dcc_det_offset_mv + extra_mv;
  end

  // settling toward the target since the last change
  rc_settle #(.SIDE (0)) u_rc (.target_mv, .tied (az));

  task automatic preset(input real start_mv);
    u_rc.preset(start_mv);
  endtask

  // at the decision, with the ripple of that phase
  always @(posedge cmp_clk) begin
    out_mv = u_rc.level($realtime) + dcc_det_ripple_mv;
    assert (high_error_ps == 0.0 || signal_mv * high_error_ps > 0.0)
    else begin
      assert_failures++;
      $error("dcc_det sign: %.3f mV for %.3f ps of high time", signal_mv, high_error_ps);
    end
  end

endmodule
