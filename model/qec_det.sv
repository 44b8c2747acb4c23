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

  // settling toward the target since the last change, a chop reversal included
  real from_mv = 0.0, from_ps = 0.0, toward_mv = 0.0;
  bit  tied = 1'b0;

  function automatic real level(input real now_ps);
    if (tied) return 0.0;
    if (now_ps == from_ps) return from_mv;
    return toward_mv + (from_mv - toward_mv) * $exp(-(now_ps - from_ps) / (qec_det_tau_ns * 1.0e3));
  endfunction

  always @(target_mv or az) begin
    from_mv   = level($realtime);
    from_ps   = $realtime;
    toward_mv = target_mv;
    tied      = az;
  end

  task automatic preset(input real start_mv);
    from_mv = start_mv;
    from_ps = $realtime;
  endtask

  // The exchange inverts the sampled ripple together with the signal.
  always @(posedge cmp_clk) begin
    out_mv = level($realtime) + sign * qec_det_ripple_mv;
    assert (reading_ps == 0.0 || sign * signal_mv * reading_ps > 0.0)
    else begin
      assert_failures++;
      $error("qec_det sign: %.3f mV for %.3f ps of I-to-Q error, chop %b", signal_mv,
             reading_ps, chop);
    end
  end

endmodule
