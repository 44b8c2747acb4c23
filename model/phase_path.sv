// div2, the four rflops, qec_cells and obufs
`timescale 1ps/1fs

module phase_path
  import model_params::*;
(
  input  real        period_ps,
  input  real        ckt_rise_ps,
  input  real        ckc_rise_ps,
  input  logic [5:0] i_code,
  input  logic [5:0] q_code,
  input  real        q_skew_ps,
  input  logic       check_clk,
  output real        i_rise, i_fall, q_rise, q_fall,
  output real        ib_rise, ib_fall, qb_rise, qb_fall,
  output real        iq_error_ps
);

  real period_out;

  // One output cycle: I and Ib retimed on ckt, Q and Qb on ckc, the next
  // input cycle one period later. q_skew_ps is a drift of the Q and Qb paths.
  always @* begin
    period_out  = 2.0 * period_ps;
    i_rise      = ckt_rise_ps + path_rise_ps[I] + qec_rise_ps[i_code];
    i_fall      = ckt_rise_ps + period_ps + path_fall_ps[I] + qec_fall_ps[i_code];
    ib_rise     = ckt_rise_ps + period_ps + path_rise_ps[IB] + qec_rise_ps[i_code];
    ib_fall     = ckt_rise_ps + 2.0 * period_ps + path_fall_ps[IB] + qec_fall_ps[i_code];
    q_rise      = ckc_rise_ps + path_rise_ps[Q] + qec_rise_ps[q_code] + q_skew_ps;
    q_fall      = ckc_rise_ps + period_ps + path_fall_ps[Q] + qec_fall_ps[q_code] + q_skew_ps;
    qb_rise     = ckc_rise_ps + period_ps + path_rise_ps[QB] + qec_rise_ps[q_code] + q_skew_ps;
    qb_fall     = ckc_rise_ps + 2.0 * period_ps + path_fall_ps[QB] + qec_fall_ps[q_code]
                + q_skew_ps;
    iq_error_ps = q_rise - i_rise - period_out / 4.0;
  end

  function automatic bit no_runt(input real rise, input real fall);
    return fall - rise > period_out / 4.0 && period_out - (fall - rise) > period_out / 4.0;
  endfunction

  // checks once a control cycle, when every code has settled
  always @(posedge check_clk) begin
    assert (i_rise < q_rise && q_rise < ib_rise && ib_rise < qb_rise
            && qb_rise < i_rise + period_out)
    else begin
      assert_failures++;
      $error("phase order: I %.2f Q %.2f Ib %.2f Qb %.2f ps", i_rise, q_rise, ib_rise, qb_rise);
    end
    assert (no_runt(i_rise, i_fall) && no_runt(q_rise, q_fall) && no_runt(ib_rise, ib_fall)
            && no_runt(qb_rise, qb_fall))
    else begin
      assert_failures++;
      $error("runt pulse: high times I %.2f Q %.2f Ib %.2f Qb %.2f ps", i_fall - i_rise,
             q_fall - q_rise, ib_fall - ib_rise, qb_fall - qb_rise);
    end
  end

endmodule
