// ibuf, the rising- and falling-edge dcc_cells and split
`timescale 1ps/1fs

module clock_in
  import model_params::*;
(
  input  real        period_ps,
  input  real        duty,
  input  logic [5:0] rise_code,
  input  logic [5:0] fall_code,
  output real        ckt_rise_ps,
  output real        ckt_fall_ps,
  output real        ckc_rise_ps,
  output real        high_error_ps
);

  // Edge times within one input cycle, from the ck_in rising edge less the
  // delay that every edge shares.
  always @* begin
    ckt_rise_ps   = dcc_rise_ps[rise_code];
    ckt_fall_ps   = period_ps / 2.0 + ckt_high_ps + duty_gain * (duty - 0.5) * period_ps
                  + dcc_fall_ps[fall_code];
    ckc_rise_ps   = ckt_fall_ps + split_skew_ps;
    high_error_ps = ckt_fall_ps - ckt_rise_ps - period_ps / 2.0;
  end

endmodule
