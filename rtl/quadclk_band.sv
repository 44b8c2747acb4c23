// Dead bands from the code weight, shared by the logic and its test wrappers

package quadclk_band;

  // Least count of trim steps above fraction eighths of a code plus an
  // allowance in 64ths of a step, from a code weight in eighths of a step.
  function automatic logic [3:0] band_delta_of(input logic [3:0] fraction,
                                               input logic [7:0] weight,
                                               input logic [5:0] allowance);
    logic [11:0] scaled;
    logic  [6:0] count;
    scaled = 12'(fraction) * 12'(weight) + 12'(allowance);
    count  = 7'(scaled >> 6) + 7'd1;
    return count > 7'd15 ? 4'd15 : count[3:0];
  endfunction

endpackage
