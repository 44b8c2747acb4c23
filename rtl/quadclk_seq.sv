// Start-up sequencer, pair phase and status of the two loops.
// After reset we wait WAIT_CYCLES for the detectors, auto-zero both comparators,
// let one pair pass while the detectors recover from the tie, then run the DCC
// search and its code weighing, the QEC search, the QEC code weighing and offset
// measurement, and tracking. From then on every four cycles form a pair, two direct (chop 0) then
// two exchanged, and all state changes but a failure or a restart fall between
// pairs. A step past a limit while calibrating ends in FAIL, where both loops hold.
//
// Only the second cycle of each half decides (slot 1). Codes, trims and the chop
// change at the start of the first, so the comparator that counts fires 1.5
// control cycles after any of them and reads a settled detector; the firing half
// a cycle after the change is not used.
//
// After every refresh_period x 64 cycles of tracking we measure the QEC offset
// again, so that a drift of the detector or comparator offset cannot widen the
// QEC dead band. Both codes hold meanwhile and locked stays as it was. A DCC
// whose band has widened probes its present code in the same refresh, which
// then ends when both probes have. A freeze or a force cuts a refresh short,
// and a probe trim at its limit ends it with lol, both keeping the stored trim.
// The DCC auto-zero is not refreshed, because tying the comparator's inputs
// upsets the detector. A drift of its offset moves the DCC's zero, and the QEC
// takes that up as skew out of its range.
//
// A weighing pass waits while its loop is frozen or forced, so that the code
// never returns from it under a freeze.

module quadclk_seq #(
  parameter int WAIT_CYCLES = 8,
  parameter int LOCK_CYCLES = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       lol_clear,

  input  logic       dcc_az_done,
  input  logic       qec_az_done,
  input  logic       dcc_search_done,
  input  logic       qec_search_done,
  input  logic       dcc_limit,
  input  logic       qec_limit,
  input  logic       dcc_at_limit,
  input  logic       qec_at_limit,
  input  logic       dcc_run_long,
  input  logic       qec_run_long,
  input  logic       dcc_measure_done,
  input  logic       dcc_measure_fail,
  input  logic       qec_measure_done,
  input  logic       qec_measure_fail,
  input  logic       dcc_hunting,
  input  logic       qec_hunting,
  input  logic       dcc_stop,
  input  logic       qec_stop,
  input  logic       dcc_refresh_probe,
  input  logic       code_change,
  input  logic [7:0] refresh_period,
  input  logic       refresh_block,

  output logic [3:0] state,
  output logic       decide,
  output logic       phase,
  output logic       phase_next,
  output logic       az,
  output logic       autozero,
  output logic       dcc_search,
  output logic       dcc_track,
  output logic       qec_search,
  output logic       qec_track,
  output logic       hold,
  output logic       dcc_weigh_start,
  output logic       dcc_weigh_end,
  output logic       dcc_measure,
  output logic       dcc_measure_next,
  output logic       weigh_start,
  output logic       weigh_end,
  output logic       measure,
  output logic       measure_next,
  output logic       dcc_offset_next,
  output logic       qec_offset_next,

  output logic       locked,
  output logic       lol,
  output logic       cal_fail
);

  localparam logic [3:0] WAIT      = 4'd0;
  localparam logic [3:0] AUTOZERO  = 4'd1;
  localparam logic [3:0] SETTLE    = 4'd2;
  localparam logic [3:0] DCC       = 4'd3;
  localparam logic [3:0] QEC       = 4'd4;
  localparam logic [3:0] TRACK     = 4'd5;
  localparam logic [3:0] FAIL      = 4'd6;
  localparam logic [3:0] MEASURE   = 4'd7;
  localparam logic [3:0] WEIGH     = 4'd8;
  localparam logic [3:0] DCC_WEIGH = 4'd9;
  localparam logic [3:0] DCC_HOME  = 4'd10;  // DCC probe again at the search's code

  localparam logic [3:0] WAIT_LAST = 4'(WAIT_CYCLES - 1);
  localparam logic [4:0] LOCK_LAST = 5'(LOCK_CYCLES);

  logic [3:0]  state_next;
  logic [3:0]  wait_count;
  logic        limit, running, running_next, slot, pair_last;
  logic        refreshing, refreshing_next, refresh_due, refresh_end;
  logic [13:0] refresh_count, refresh_count_next;

  assign limit     = dcc_limit || qec_limit;
  assign pair_last = phase && slot;

  // refresh timing
  // The count starts at 0 on every entry to tracking, and at reset under a
  // preset, so no refresh begins within 64 cycles of either.
  assign refresh_due = refresh_period != 8'd0 && refresh_count >= {refresh_period, 6'd0}
                    && !refresh_block;
  assign refresh_end = refresh_block || ((qec_measure_done || qec_measure_fail)
                     && (!dcc_measure || dcc_measure_done || dcc_measure_fail));

  always_comb
    if (state != TRACK || state_next != TRACK) refresh_count_next = 14'd0;
    else if (refresh_count != 14'h3fff)        refresh_count_next = refresh_count + 14'd1;
    else                                       refresh_count_next = refresh_count;

  always_comb begin
    state_next = state;
    case (state)
      WAIT:     if (wait_count == WAIT_LAST) state_next = AUTOZERO;
      AUTOZERO: if (limit) state_next = FAIL;
                else if (dcc_az_done && qec_az_done) state_next = SETTLE;
      SETTLE:   if (pair_last) state_next = DCC;
      DCC:      if (limit) state_next = FAIL;
                else if (dcc_search_done) state_next = DCC_WEIGH;
      DCC_WEIGH: if (limit) state_next = FAIL;
                 else if (pair_last && dcc_measure_done && !dcc_stop) state_next = DCC_HOME;
      DCC_HOME:  if (limit) state_next = FAIL;
                 else if (pair_last && dcc_measure_done) state_next = QEC;
      QEC:      if (limit) state_next = FAIL;
                else if (qec_search_done) state_next = WEIGH;
      WEIGH:    if (limit) state_next = FAIL;
                else if (pair_last && qec_measure_done && !qec_stop) state_next = MEASURE;
      MEASURE:  if (limit && !refreshing) state_next = FAIL;
                else if (pair_last && (refreshing ? refresh_end : qec_measure_done))
                  state_next = TRACK;
      TRACK:    if (pair_last && refresh_due) state_next = MEASURE;
      FAIL:     ;
      default:  state_next = WAIT;
    endcase
    if (restart) state_next = WAIT;
  end

  // loop modes
  // slot counts the two cycles of each half pair, phase the halves
  assign running      = state == SETTLE || state == DCC || state == DCC_WEIGH
                     || state == DCC_HOME || state == QEC || state == WEIGH
                     || state == MEASURE || state == TRACK;
  assign running_next = state_next == SETTLE || state_next == DCC || state_next == DCC_WEIGH
                     || state_next == DCC_HOME || state_next == QEC || state_next == WEIGH
                     || state_next == MEASURE || state_next == TRACK;
  assign decide       = running && slot;
  assign phase_next   = running_next && running && (phase ^ slot);

  assign refreshing_next = state_next == MEASURE && (state == TRACK || refreshing);

  assign autozero        = state == AUTOZERO;
  assign dcc_search      = state == DCC;
  assign dcc_track       = state == QEC || state == WEIGH || state == MEASURE || state == TRACK;
  assign qec_search      = state == QEC;
  assign qec_track       = state == TRACK || refreshing;
  assign hold            = state == DCC_WEIGH || state == DCC_HOME || state == WEIGH
                        || state == MEASURE;
  // without the limit, which would close a loop through the probes; a limit in
  // the same cycle ends in FAIL with the codes held wherever they are
  assign dcc_weigh_start  = state == DCC && dcc_search_done && !restart;
  assign dcc_weigh_end    = state == DCC_WEIGH && pair_last && dcc_measure_done && !dcc_stop
                         && !restart;
  assign dcc_measure      = state == DCC_WEIGH || state == DCC_HOME
                         || (refreshing && dcc_refresh_probe);
  assign dcc_measure_next = state_next == DCC_WEIGH || state_next == DCC_HOME
                         || (refreshing_next && dcc_refresh_probe);
  assign weigh_start      = state == QEC && qec_search_done && !restart;
  assign weigh_end        = state == WEIGH && pair_last && qec_measure_done && !qec_stop
                         && !restart;
  assign measure         = state == MEASURE || state == WEIGH;
  assign measure_next    = state_next == MEASURE || state_next == WEIGH;
  assign dcc_offset_next = running_next;
  assign qec_offset_next = state_next == TRACK;

  // lock and loss of lock
  // locked rises after LOCK_CYCLES tracking cycles without a code change, not
  // counting the cycles of a refresh, which holds the codes whatever the loops
  // decide. It holds through single tracking steps and falls on a lol event: a
  // run of steps one way, a code at its limit, a probe at its limit in a
  // refresh, or a loop that hunts with its band widened. lol stays set until
  // status bit 1 is written with 1 or calibration restarts.
  logic       tracking, tracking_next, lol_event;
  logic [4:0] lock_count, lock_count_next;

  assign tracking      = state == TRACK || refreshing;
  assign tracking_next = state_next == TRACK || refreshing_next;
  assign lol_event     = tracking && (dcc_run_long || qec_run_long || dcc_at_limit
                                   || qec_at_limit || (refreshing && limit)
                                   || dcc_hunting || qec_hunting);

  always_comb
    if (!tracking || lol_event || code_change) lock_count_next = 5'd0;
    else if (refreshing)                       lock_count_next = lock_count;
    else if (lock_count != LOCK_LAST)          lock_count_next = lock_count + 5'd1;
    else                                       lock_count_next = lock_count;

  // registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= WAIT;
      wait_count    <= 4'd0;
      slot          <= 1'b0;
      phase         <= 1'b0;
      az            <= 1'b1;
      lock_count    <= 5'd0;
      refreshing    <= 1'b0;
      refresh_count <= 14'd0;
      locked        <= 1'b0;
      lol           <= 1'b0;
      cal_fail      <= 1'b0;
    end else begin
      state         <= state_next;
      wait_count    <= (state == WAIT && state_next == WAIT) ? wait_count + 4'd1 : 4'd0;
      slot          <= running_next && running && !slot;
      phase         <= phase_next;
      az            <= state_next == WAIT || state_next == AUTOZERO;
      lock_count    <= lock_count_next;
      refreshing    <= refreshing_next;
      refresh_count <= refresh_count_next;
      locked        <= tracking_next && !lol_event
                       && (locked || lock_count_next == LOCK_LAST);
      lol           <= !restart && (lol_event || (lol && !lol_clear));
      cal_fail      <= state_next == FAIL;
    end

endmodule
