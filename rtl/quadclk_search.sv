// One correction loop: comparator auto-zero, pair search, offset measurement
// and tracking.
// Auto-zero steps the trim against the raw decision every cycle until the
// decision reverses. Then an agreeing pair of decisions steps the code (both 1
// goes down), the DCC taking its pair at trim +delta and -delta, the QEC direct
// and exchanged with the exchanged decision inverted, and a disagreeing QEC
// pair steps the trim by its raw decision while searching. A search ends after
// QUIET_PAIRS pairs in a row that step nothing, or at the REVERSALS-th reversal
// of direction, counting code and trim together.
//
// The QEC search nulls the offset only to within the signal of the code where
// it stops, which can cancel most of the dead band. So with the code held we
// step one probe trim in direct cycles and another in exchanged cycles, each
// against its own raw decision until that reverses. The probes bracket
// -offset - s and -offset + s, and their midpoint, free of the signal s,
// becomes the stored trim. Tracking applies it plus delta in both states,
// which gives a band of +-delta around the true zero, wider by -0.5 to +1 trim
// steps, so delta must exceed half a code step of signal by half a trim step.
//
// A trim step weighs 1.1 to 3.2 mV over corner and common mode, and a code's
// signal moves with corner and rate, so each loop's delta follows its code's
// weight in trim steps. After the search one probe runs alone with the code
// WEIGH_CODES away, and then again at the search's code (for the QEC, inside
// the offset measurement). The probe moves by WEIGH_CODES code weights, so
// twice its move is one code's signal in eighths of a trim step (code_weight).
// The code moves so that the probe moves toward trim 0, because the offset may
// already use most of the trim range: the QEC picks the probe, the DCC, which
// has one, the direction. Delta is then the least count above band_fraction
// eighths of a code plus an allowance (quadclk_band). The QEC's allowance is
// 0.625 trim steps, half a step for the stored trim's rounding and an eighth
// for the weight's. The DCC dithers around its auto-zero null, whose rounding
// moves its band but leaves the width, so its allowance is the eighth alone.
//
// Temperature, supply and rate move a code's signal after calibration, by up
// to a factor of two (a DCC code is 1.15 trim steps at ss_cold and 2.25 to 2.53
// at ss_hot). Tracking cannot weigh again, because the weighing moves the code
// by four while the serialisers use the phases. So a tracking loop that
// reverses its last step with no hold between widens its band by one trim step,
// and a refresh narrows it again when its probes put the present code inside
// the narrower band with a trim step to spare beyond the bracket's rounding.
// The DCC runs a probe of its own in a refresh for that, which only moves its
// comparator. The spare step keeps comparator noise from stepping a code that
// sits near the narrower band's edge, which would widen the band again at
// every refresh. So a DCC band weighed at one step, which leaves no room for
// the spare step, stays widened until calibration runs again. A band narrowed
// too far costs one reversal when the goal next moves, and widens again. A
// widened loop that still reverses twice in a row is hunting.
//
// A forced or frozen loop evaluates no pair, so its search never ends, and the
// code returns from the weighing pass only if no force has moved it since.

module quadclk_search
  import quadclk_band::*;
#(
  parameter bit CHOPPED     = 1'b0,
  parameter int QUIET_PAIRS = 4,
  parameter int REVERSALS   = 2,
  parameter int RUN_STEPS   = 8,
  parameter int WEIGH_CODES = 4
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              restart,

  input  logic              dec,
  input  logic              autozero,
  input  logic              search,
  input  logic              track,
  input  logic              hold,
  input  logic              measure,
  input  logic              measure_next,
  input  logic              measure_restart,
  input  logic              weigh_start,
  input  logic              weigh_end,
  input  logic              decide,
  input  logic              phase,
  input  logic              phase_next,
  input  logic              offset_next,
  input  logic        [3:0] band_fraction,

  input  logic              freeze,
  input  logic              force_en,
  input  logic signed [6:0] force_code,

  output logic signed [6:0] code,
  output logic signed [6:0] code_next,
  output logic signed [6:0] trim,
  output logic signed [6:0] trim_out,
  output logic              az_done,
  output logic              search_done,
  output logic              measure_done,
  output logic              measure_fail,
  output logic              limit_hit,
  output logic              at_limit,
  output logic              run_long,
  output logic              hunting,
  output logic              widened,
  output logic        [7:0] code_weight,
  output logic        [3:0] band_delta
);

  localparam logic signed [6:0] LIMIT = 7'sd63;
  localparam logic [2:0] QUIET_LAST    = 3'(QUIET_PAIRS);
  localparam logic [1:0] REVERSAL_LAST = 2'(REVERSALS);
  localparam logic [3:0] RUN_LAST      = 4'(RUN_STEPS);
  localparam logic signed [6:0] WEIGH_STEP = 7'(WEIGH_CODES);
  localparam logic        [5:0] ALLOWANCE  = CHOPPED ? 6'd40 : 6'd8;

  // a weight of two trim steps a code until the first weighing
  localparam logic [7:0] WEIGHT_RESET = 8'd16;

  // first decision of each pair
  logic first_dec;
  logic mid_force;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first_dec <= 1'b0;
      mid_force <= 1'b0;
    end else if (decide && !phase) begin
      first_dec <= dec;
      mid_force <= force_en;
    end

  // pair evaluation
  // A code forced during the pair's first half spoils the pair, so it is dropped.
  logic pair_end, second_dec, agree, evaluate;
  assign pair_end   = decide && phase;
  assign second_dec = CHOPPED ? ~dec : dec;
  assign agree      = first_dec == second_dec;
  assign evaluate   = pair_end && (search || track) && !hold
                   && !freeze && !force_en && !mid_force;

  // auto-zero
  logic az_started, az_first, az_step;
  assign az_step = autozero && !az_done && !(az_started && dec != az_first);

  // offset measurement
  // A probe that has seen its decision reverse keeps the lower trim of the
  // bracket, so its reversal point lies above the probe by at most one step.
  logic signed [6:0] probe_direct, probe_exchanged, probe, probe_step;
  logic signed [6:0] probe_direct_next, probe_exchanged_next;
  logic        [1:0] probe_seen, probe_last, probe_found;
  logic              probe_stuck;
  logic              probe_read, probe_reversed, probe_up, probe_down;
  logic              probe_active;
  logic signed [7:0] probe_sum;
  logic signed [6:0] midpoint;

  // In the weighing pass only the chosen probe runs (bit 0 direct, 1
  // exchanged), and the DCC, which has no exchange, runs the direct one alone.
  logic       weighing, weigh_direct;
  logic [1:0] probe_used;
  assign probe_used     = !CHOPPED || (weighing && weigh_direct) ? 2'b01
                        : weighing ? 2'b10 : 2'b11;

  assign probe          = phase ? probe_exchanged : probe_direct;
  assign probe_active   = measure && decide && !freeze && !force_en
                       && !measure_restart && !probe_stuck;
  assign probe_read     = probe_active && probe_used[phase] && !probe_found[phase];
  assign probe_reversed = probe_read && probe_seen[phase] && dec != probe_last[phase];
  assign probe_up       = probe_read && !probe_reversed && !dec && probe != LIMIT;
  assign probe_down     = probe_read && !probe_reversed && dec && probe != -LIMIT;
  assign probe_step     = probe_up ? probe + 7'sd1
                        : probe_down || (probe_reversed && dec) ? probe - 7'sd1
                        : probe;

  // A found bracket never starts at +63, so the sum stays inside 8 bits.
  assign measure_done = (probe_found | ~probe_used) == 2'b11;
  assign measure_fail = probe_stuck;
  assign probe_sum    = 8'(probe_direct) + 8'(probe_exchanged) + 8'sd2;
  assign midpoint     = 7'(probe_sum >>> 1);

  // requested steps
  logic want_code_up, want_code_down, want_trim_up, want_trim_down;
  logic probe_limit;
  assign want_code_up   = evaluate && agree && !first_dec;
  assign want_code_down = evaluate && agree && first_dec;
  assign want_trim_up   = (az_step && !dec) || (CHOPPED && evaluate && search && !agree && !dec);
  assign want_trim_down = (az_step && dec)  || (CHOPPED && evaluate && search && !agree && dec);
  assign probe_limit    = probe_read && !probe_reversed && !probe_up && !probe_down;

  // steps inside the limits
  logic code_up, code_down, trim_up, trim_down;
  assign code_up   = want_code_up   && code != LIMIT;
  assign code_down = want_code_down && code != -LIMIT;
  assign trim_up   = want_trim_up   && trim != LIMIT;
  assign trim_down = want_trim_down && trim != -LIMIT;

  assign limit_hit = (want_code_up && !code_up) || (want_code_down && !code_down)
                  || (want_trim_up && !trim_up) || (want_trim_down && !trim_down)
                  || probe_limit;
  assign at_limit  = code == LIMIT || code == -LIMIT;

  // code weighing
  // The code moves WEIGH_CODES for the weighing pass and comes back to where
  // the search left it. A code step up raises the direct probe's signal, which
  // moves that probe down, and lowers the exchanged one's. The QEC's code moves
  // toward 0, and the direct probe is taken when that moves it toward trim 0.
  // The DCC's code moves the way of its trim's sign unless that leaves the range.
  logic              weigh_enter, weigh_leave, weigh_valid, weigh_done, weigh_up, weigh_moved;
  logic signed [6:0] weigh_home, code_searched, weigh_probe, probe_chosen;
  logic signed [7:0] probe_move;
  logic        [8:0] weight_next;

  assign weigh_enter  = weigh_start && !force_en;
  assign weigh_leave  = weigh_end && weigh_moved && !force_en;
  assign weigh_done   = measure && !measure_next && measure_done && weigh_valid;
  assign probe_chosen = weigh_direct ? probe_direct : probe_exchanged;
  assign probe_move   = 8'(probe_chosen) - 8'(weigh_probe);
  assign weight_next  = probe_move < 0 ? 9'(-probe_move) << 1 : 9'(probe_move) << 1;

  // dead band as weighed, and one step wider after a reversal in tracking
  logic [3:0] band_weighed;
  assign band_weighed = band_delta_of(band_fraction, code_weight, ALLOWANCE);
  assign band_delta   = band_weighed + {3'd0, widened && band_weighed != 4'd15};

  // next code and trim
  // The stored trim takes the midpoint as the measurement hands back to tracking.
  logic signed [6:0] trim_next;
  always_comb begin
    if (restart)        trim_next = 7'sd0;
    else if (trim_up)   trim_next = trim + 7'sd1;
    else if (trim_down) trim_next = trim - 7'sd1;
    else if (CHOPPED && measure && !measure_next && measure_done) trim_next = midpoint;
    else                trim_next = trim;

    if (restart)        code_searched = 7'sd0;
    else if (force_en)  code_searched = (force_code < -LIMIT) ? -LIMIT : force_code;
    else if (code_up)   code_searched = code + 7'sd1;
    else if (code_down) code_searched = code - 7'sd1;
    else                code_searched = code;

    if (CHOPPED)                                weigh_up = code_searched < 0;
    else if (code_searched > LIMIT - WEIGH_STEP)  weigh_up = 1'b0;
    else if (code_searched < WEIGH_STEP - LIMIT)  weigh_up = 1'b1;
    else                                        weigh_up = trim_next >= 0;

    if (weigh_enter)
      code_next = weigh_up ? code_searched + WEIGH_STEP : code_searched - WEIGH_STEP;
    else if (weigh_leave)
      code_next = weigh_home;
    else
      code_next = code_searched;
  end

  // Both probes start from the stored trim, and again after a forced code.
  always_comb
    if (!measure || measure_restart) begin
      probe_direct_next    = trim_next;
      probe_exchanged_next = trim_next;
    end else begin
      probe_direct_next    = phase ? probe_direct : probe_step;
      probe_exchanged_next = phase ? probe_step : probe_exchanged;
    end

  // applied trim: the DCC dithers by +-delta across a pair, the QEC holds +delta
  logic signed [7:0] offset, trim_sum;
  logic signed [6:0] trim_out_next;

  always_comb
    if (!offset_next)     offset = 8'sd0;
    else if (CHOPPED)     offset = $signed({4'd0, band_delta});
    else if (!phase_next) offset = $signed({4'd0, band_delta});
    else                  offset = -$signed({4'd0, band_delta});

  assign trim_sum      = 8'(trim_next) + offset;
  assign trim_out_next = measure_next
                         ? (phase_next ? probe_exchanged_next : probe_direct_next)
                       : trim_sum > 8'sd63  ? 7'sd63
                       : trim_sum < -8'sd64 ? -7'sd64
                       : 7'(trim_sum);

  // search end and run length
  // Direction codes: 0 none, 1 up, 2 down. The run counts code steps in one
  // direction and clears at every evaluated pair that holds the code; pairs
  // that are not evaluated (frozen, forced, offset measurement) leave it.
  logic [1:0] code_dir, trim_dir;
  logic [2:0] quiet, quiet_next;
  logic [1:0] reversals, reversals_next;
  logic [3:0] run, run_next;
  logic       stepped, reversed;

  assign stepped  = code_up || code_down || trim_up || trim_down;
  // auto-zero steps leave trim_dir alone, so they never count as reversals
  assign reversed = (code_up && code_dir == 2'd2) || (code_down && code_dir == 2'd1)
                 || (trim_up && trim_dir == 2'd2) || (trim_down && trim_dir == 2'd1);

  always_comb begin
    quiet_next     = quiet;
    reversals_next = reversals;
    if (!search) begin
      quiet_next     = 3'd0;
      reversals_next = 2'd0;
    end else if (evaluate) begin
      quiet_next     = stepped ? 3'd0 : quiet + 3'd1;
      reversals_next = reversals + {1'b0, reversed};
    end

    run_next = run;
    if (!track)
      run_next = 4'd0;
    else if (code_up)
      run_next = code_dir == 2'd1 ? run + {3'd0, run != RUN_LAST} : 4'd1;
    else if (code_down)
      run_next = code_dir == 2'd2 ? run + {3'd0, run != RUN_LAST} : 4'd1;
    else if (evaluate)
      run_next = 4'd0;
  end

  assign search_done = search && evaluate
                    && (quiet_next == QUIET_LAST || reversals_next == REVERSAL_LAST);
  assign run_long    = track && (code_up || code_down) && run_next == RUN_LAST;

  // band widening and hunting
  // A rebound is a code step against the last one, with no held pair between.
  // Pairs that are not evaluated leave the record, a force clears it.
  logic       last_stepped, rebound, rebounded, narrow, room;
  logic signed [7:0] probe_top, band_low, band_high;

  assign rebound = track && last_stepped
                && ((code_up && code_dir == 2'd2) || (code_down && code_dir == 2'd1));
  assign hunting = rebound && widened && rebounded;

  // The narrower band holds the present code if the probe's bracket lies a
  // step inside it: the QEC holds while trim + delta is above both reversal
  // points, the DCC while its reversal point is within trim - delta and
  // trim + delta. Each reversal point lies in [probe, probe + 1).
  assign probe_top = probe_exchanged > probe_direct ? 8'(probe_exchanged) : 8'(probe_direct);
  assign band_low  = 8'(trim_next) - $signed({4'd0, band_weighed});
  assign band_high = 8'(trim_next) + $signed({4'd0, band_weighed});
  assign room      = CHOPPED ? band_high >= probe_top + 8'sd2
                   : 8'(probe_direct) >= band_low + 8'sd1
                     && 8'(probe_direct) + 8'sd2 <= band_high;
  assign narrow    = widened && measure && !measure_next && measure_done && room;

  // registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code        <= 7'sd0;
      trim        <= 7'sd0;
      trim_out    <= 7'sd0;
      az_started  <= 1'b0;
      az_first    <= 1'b0;
      az_done     <= 1'b0;
      code_dir    <= 2'd0;
      trim_dir    <= 2'd0;
      quiet       <= 3'd0;
      reversals   <= 2'd0;
      run         <= 4'd0;
      probe_direct    <= 7'sd0;
      probe_exchanged <= 7'sd0;
      probe_seen  <= 2'b00;
      probe_last  <= 2'b00;
      probe_found <= 2'b00;
      probe_stuck <= 1'b0;
      weigh_home   <= 7'sd0;
      weigh_probe  <= 7'sd0;
      weigh_valid  <= 1'b0;
      weigh_moved  <= 1'b0;
      weighing     <= 1'b0;
      weigh_direct <= 1'b0;
      code_weight  <= WEIGHT_RESET;
      widened      <= 1'b0;
      last_stepped <= 1'b0;
      rebounded    <= 1'b0;
    end else begin
      code      <= code_next;
      trim      <= trim_next;
      trim_out  <= trim_out_next;
      quiet     <= quiet_next;
      reversals <= reversals_next;
      run       <= run_next;
      probe_direct    <= probe_direct_next;
      probe_exchanged <= probe_exchanged_next;

      if (!measure || measure_restart || restart) begin
        probe_seen  <= 2'b00;
        probe_found <= 2'b00;
        probe_stuck <= 1'b0;
      end else if (probe_read) begin
        probe_seen[phase] <= 1'b1;
        probe_last[phase] <= dec;
        if (probe_reversed) probe_found[phase] <= 1'b1;
        if (probe_limit)    probe_stuck <= 1'b1;
      end

      // A refresh has no weighing pass, so it leaves the weight alone. A force
      // during the weighing spoils it, and the weight stays as it was.
      if (weigh_enter) begin
        weigh_home   <= code_searched;
        weigh_direct <= !CHOPPED || weigh_up == (trim_next >= 0);
      end
      weighing    <= !restart && (weigh_enter || (weighing && !weigh_end));
      weigh_moved <= !restart && !force_en && (weigh_enter || (weigh_moved && !weigh_leave));
      if (restart || force_en) weigh_valid <= 1'b0;
      else if (weigh_leave) begin
        weigh_probe <= probe_chosen;
        weigh_valid <= 1'b1;
      end else if (weigh_done) begin
        code_weight <= weight_next > 9'd255 ? 8'd255 : weight_next[7:0];
        weigh_valid <= 1'b0;
      end

      if (restart) begin
        az_started <= 1'b0;
        az_done    <= 1'b0;
        code_dir   <= 2'd0;
        trim_dir   <= 2'd0;
      end else begin
        if (autozero && !az_done) begin
          az_started <= 1'b1;
          if (!az_started) az_first <= dec;
          else if (dec != az_first) az_done <= 1'b1;
        end
        if (code_up)   code_dir <= 2'd1;
        if (code_down) code_dir <= 2'd2;
        if (trim_up && !autozero)   trim_dir <= 2'd1;
        if (trim_down && !autozero) trim_dir <= 2'd2;
      end

      if (restart)      widened <= 1'b0;
      else if (rebound) widened <= 1'b1;
      else if (narrow)  widened <= 1'b0;

      // rebounded marks a rebound taken with the band already widened
      if (!track || force_en || restart) begin
        last_stepped <= 1'b0;
        rebounded    <= 1'b0;
      end else if (evaluate) begin
        last_stepped <= code_up || code_down;
        rebounded    <= rebound && widened;
      end
    end

endmodule
