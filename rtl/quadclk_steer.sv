// Sign-magnitude code and steered load buses, registered from the next code

module quadclk_steer (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              update,
  input  logic signed [6:0] code_next,
  output logic        [6:0] code_sm,
  output logic        [5:0] neg_bus,
  output logic        [5:0] pos_bus,
  output logic              change
);

  // The loops keep every code within -63..+63, so the magnitude fits 6 bits.
  // Zero is driven with the sign bit low.
  logic       negative;
  logic [5:0] magnitude;

  assign negative  = code_next[6];
  assign magnitude = negative ? 6'(-code_next) : 6'(code_next);
  assign change    = update && code_sm != {negative, magnitude};

  // Registered so that no bus glitches when the sign and magnitude change
  // together. Between updates the buses hold, and they catch up with the code
  // at the next one.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_sm <= 7'd0;
      neg_bus <= 6'd0;
      pos_bus <= 6'd0;
    end else if (update) begin
      code_sm <= {negative, magnitude};
      neg_bus <= negative ? magnitude : 6'd0;
      pos_bus <= negative ? 6'd0 : magnitude;
    end

endmodule
