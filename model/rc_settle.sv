// rc_settle: a detector's RC average settling toward its target
`timescale 1ps/1fs

// One time constant stands for the whole ladder. Each change of the target, or
// of the auto-zero tie, starts a new exponential from the level reached so far,
// so a chop reversal or a code step is left partly settled at the decision.
module rc_settle
  import model_params::*;
#(
  parameter int SIDE = 0  // 0 DCC, 1 QEC: whose time constant
) (
  input real  target_mv,
  input logic tied        // auto-zero tie: avp shorted to avn, the level is 0
);

  real from_mv = 0.0, from_ps = 0.0, toward_mv = 0.0;
  bit  held = 1'b0;

  // The time constant is read when it is used, since the parameter file is
  // read after elaboration.
  function automatic real level(input real now_ps);
    real tau_ns;
    tau_ns = SIDE == 0 ? dcc_det_tau_ns : qec_det_tau_ns;
    if (held) return 0.0;
    if (now_ps == from_ps) return from_mv;
    return toward_mv + (from_mv - toward_mv) * $exp(-(now_ps - from_ps) / (tau_ns * 1.0e3));
  endfunction

  always @(target_mv or tied) begin
    from_mv   = level($realtime);
    from_ps   = $realtime;
    toward_mv = target_mv;
    held      = tied;
  end

  // a start level, as a deck's initial condition gives it
  task automatic preset(input real start_mv);
    from_mv = start_mv;
    from_ps = $realtime;
  endtask

endmodule
