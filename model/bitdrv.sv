// bitdrv: drivers from the logic into the cells, ideal here
`timescale 1ps/1fs

module bitdrv
  import model_params::*;
(
  input  logic [5:0] dcc_rise_b, dcc_fall_b, qec_i_b, qec_q_b,
  input  logic       cmp_clk_in, chop_in, dcc_az_in, qec_az_in,
  output logic [5:0] dcc_rise, dcc_fall, qec_i, qec_q,
  output logic       cmp_clk, chop, dcc_az, qec_az
);

  // The cells' retiming makes every bit of a code change together, which the
  // logic's own registers already give us.
  assign {dcc_rise, dcc_fall, qec_i, qec_q} = {dcc_rise_b, dcc_fall_b, qec_i_b, qec_q_b};
  assign {chop, dcc_az, qec_az}             = {chop_in, dcc_az_in, qec_az_in};

  // The cmp_clk buffer's delay also keeps the comparators off the time step
  // in which the logic changes.
  localparam real BUFFER_PS = 15.0;
  assign #BUFFER_PS cmp_clk = cmp_clk_in;

  // A signed code loads one cell of its pair and stays within -63..+63.
  int dcc_code, qec_code;
  always @(posedge cmp_clk) begin
    dcc_code = int'(dcc_fall) - int'(dcc_rise);
    qec_code = int'(qec_q) - int'(qec_i);
    assert (dcc_code >= -63 && dcc_code <= 63 && (dcc_rise == 6'd0 || dcc_fall == 6'd0)
            && qec_code >= -63 && qec_code <= 63 && (qec_i == 6'd0 || qec_q == 6'd0))
    else begin
      assert_failures++;
      $error("codes: dcc rise %0d fall %0d, qec i %0d q %0d", dcc_rise, dcc_fall, qec_i, qec_q);
    end
  end

endmodule
