// qec_det: Q/Qb exchange, XOR and XNOR gates, RC average
`timescale 1ps/1fs

module qec_det
  import model_params::*;
(
  input  real  period_ps,
  input  real  i_rise, i_fall, q_rise, q_fall, qb_rise, qb_fall,
  input  real  extra_mv,
  input  logic chop,
  input  logic az,
  input  logic cmp_clk,
  output real  out_mv
);

  // XOR(I, Q) less XOR(I, Qb) over one output period is four times the mean
  // lateness of the Q and Qb edges against the I edge they follow, so rise/fall
  // and Q/Qb differences enter as the gates see them.
  real period_out, reading_ps, gain, sign, signal_mv, target_mv;
  always @* begin
    period_out = 2.0 * period_ps;
    reading_ps = ((q_rise - i_rise - period_out / 4.0) + (q_fall - i_fall - period_out / 4.0)
               + (qb_rise - i_rise - 3.0 * period_out / 4.0)
               + (qb_fall - i_fall - 3.0 * period_out / 4.0)) / 4.0;
    gain       = qec_det_gain * (1.0e12 / fin_hz) / period_ps;
    sign       = chop ? -1.0 : 1.0;
    signal_mv  = sign * gain * reading_ps;
    target_mv  = signal_mv + qec_det_offset_mv + extra_mv;
  end

  // settling toward the target since the last change
  rc_settle #(.SIDE (1)) u_rc (.target_mv, .tied (az));

  task automatic preset(input real start_mv);
    u_rc.preset(start_mv);
  endtask

  // The exchange inverts the sampled ripple together with the signal.
  always @(posedge cmp_clk) begin
    out_mv = u_rc.level($realtime) + sign * qec_det_ripple_mv;
    assert (reading_ps == 0.0 || sign * signal_mv * reading_ps > 0.0)
    else begin
      assert_failures++;
      $error("qec_det sign: %.3f mV for %.3f ps of I-to-Q error, chop %b", signal_mv,
             reading_ps, chop);
    end
  end

endmodule
