// Gear-shifted proportional-integral filter of the bang-bang loop.
// Each cycle the integrator steps by KI against the sign of early, and the
// tuning word is the new integrator value plus or minus KP, both clamped.
// From release the acquisition gains apply. While shift_enable is high, a swing
// of the detector (GEAR_RUN decisions of one sign, then GEAR_RUN of the other)
// moves the filter to the middle gains. The first sign change after
// MIDDLE_CYCLES cycles there, with the last BALANCE_WINDOW decisions split
// evenly to within one and changing sign at least BALANCE_CHANGES times, moves
// it to the fine gains. A run of FALLBACK_RUN equal decisions means that the gear
// cannot follow the phase: the fine gear falls back to the middle gear, which
// counts a run of its own from there, and the middle gear falls back to
// acquisition. With start_fine high the filter starts in the fine gear at the
// preset, for a loop restored at a word that it has locked at before.
// acquiring is high while the acquisition gains apply, which after lock means
// that the middle gear has fallen back.
// With shift_load high the integrator takes shift_word on leaving acquisition,
// since the acquisition integrator can sit far from the mean word after a long
// phase slew. On entering the fine gear the integrator takes the mean tuning
// word of the balanced window, since the middle gear's integrator still swings
// by more than the fine gear's KP.

module loop_filter #(
  // Gains in integrator LSBs, 8192 to a fine unit
  parameter int KP_ACQ      = 32768,
  parameter int KI_ACQ      = 256,
  parameter int KP_MID      = 2048,
  parameter int KI_MID      = 128,
  parameter int KP_FINE     = 864,
  parameter int KI_FINE     = 8,
  parameter int GEAR_RUN    = 3,
  parameter int MIDDLE_CYCLES = 24,
  parameter int BALANCE_WINDOW = 16,
  parameter int BALANCE_CHANGES = 5,
  parameter int FALLBACK_RUN  = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        shift_enable,
  input  logic        shift_load,
  input  logic [10:0] shift_word,
  input  logic [10:0] preset,
  input  logic        start_fine,
  output logic [10:0] tune,
  output logic        fine_gear,
  output logic        acquiring
);

  // Integrator in 4.13 format, six bits below the 4.7 tuning word
  localparam int EXTRA_BITS = 6;

  // We keep the integrator and the tuning word within 2 to 14 units. The
  // modulator's offset is within -2 to +3 units, so the count stays in 0 to 16.
  localparam int LOW_LIMIT  = 2 << (7 + EXTRA_BITS);
  localparam int HIGH_LIMIT = (14 << (7 + EXTRA_BITS)) - 1;

  // Two runs of decisions, newest in bit 0
  localparam int SWING    = 2 * GEAR_RUN;
  localparam int HISTORY  = (BALANCE_WINDOW > SWING) ? BALANCE_WINDOW : SWING;
  localparam int COUNT_BITS = $clog2(BALANCE_WINDOW + 1);
  localparam int RUN_BITS   = $clog2(FALLBACK_RUN + 1);
  localparam int DWELL_BITS = $clog2(MIDDLE_CYCLES + 1);
  localparam int WINDOW_BITS = $clog2(BALANCE_WINDOW);
  localparam int RAMP_SUM    = BALANCE_WINDOW * (BALANCE_WINDOW - 1) / 2;

  localparam logic [1:0] ACQUIRE = 2'd0;
  localparam logic [1:0] MIDDLE  = 2'd1;
  localparam logic [1:0] FINE    = 2'd2;
  localparam logic [SWING-1:0] EARLY_LATE = {{GEAR_RUN{1'b1}}, {GEAR_RUN{1'b0}}};

  logic [16:0]          integrator;
  logic                 loaded;
  logic [1:0]           gear, gear_now, gear_next;
  logic [DWELL_BITS-1:0] dwell;
  logic [HISTORY-1:0]   history, history_next, seen, seen_next;
  logic                 swing_now, crossing, shifting, settling, falling_back, balanced;
  logic [COUNT_BITS-1:0] early_count, change_count;
  logic [7:0]           weighted;
  logic signed [19:0]   window_excess, window_mean;
  logic [RUN_BITS-1:0]  run, run_next;
  logic [10:0]          word_up_ahead, word_down_ahead;

  logic signed [19:0] start, ki, kp, kpi, kp_next, kpi_next, preset_start;
  logic signed [19:0] integrator_up, integrator_down, stepped, next_integrator;
  logic signed [19:0] preset_up, preset_down, ahead_up, ahead_down;

  // Same as clamping value + step to low and high. We compare value with the
  // limits less the step, which depend on the gear only, so the comparisons
  // run beside the adder instead of after it.
  function automatic logic signed [19:0] step_within(input logic signed [19:0] value,
                                                     input logic signed [19:0] step,
                                                     input logic signed [19:0] low,
                                                     input logic signed [19:0] high);
    if (value < low - step)
      return low;
    else if (value > high - step)
      return high;
    else
      return value + step;
  endfunction

  function automatic logic signed [19:0] gain(input logic [1:0] which, input int acquire, input int middle,
                                              input int fine);
    return (which == FINE) ? 20'(fine) : (which == MIDDLE) ? 20'(middle) : 20'(acquire);
  endfunction

  // Gear of this cycle and of the next. seen fills with ones as decisions
  // arrive, so the swing is judged only over decisions made since release.
  assign history_next   = {history[HISTORY-2:0], early};
  assign seen_next      = {seen[HISTORY-2:0], 1'b1};
  assign swing_now      = (&seen_next[SWING-1:0]) && (history_next[SWING-1:0] == EARLY_LATE
                                                    || history_next[SWING-1:0] == ~EARLY_LATE);
  assign early_count    = COUNT_BITS'($countones(history_next[BALANCE_WINDOW-1:0]));
  assign change_count   = COUNT_BITS'($countones(history_next[BALANCE_WINDOW-1:1] ^ history_next[BALANCE_WINDOW-2:0]));
  assign balanced       = (&seen_next[BALANCE_WINDOW-1:0])
                       && (early_count >= COUNT_BITS'(BALANCE_WINDOW / 2 - 1))
                       && (early_count <= COUNT_BITS'(BALANCE_WINDOW / 2 + 1))
                       && (change_count >= COUNT_BITS'(BALANCE_CHANGES));
  assign crossing       = seen[0] && (early != history[0]);
  assign run_next       = (seen[0] && !crossing) ? ((run == RUN_BITS'(FALLBACK_RUN)) ? run : run + 1'b1)
                                                 : RUN_BITS'(1);
  assign gear_now       = loaded ? gear : (start_fine ? FINE : ACQUIRE);
  assign falling_back   = (gear_now != ACQUIRE) && (run_next == RUN_BITS'(FALLBACK_RUN));
  assign shifting       = (gear_now == ACQUIRE) && shift_enable && swing_now;
  assign settling       = (gear_now == MIDDLE) && crossing && balanced && (dwell >= DWELL_BITS'(MIDDLE_CYCLES - 1));

  always_comb begin
    if (falling_back)
      gear_next = (gear_now == FINE) ? MIDDLE : ACQUIRE;
    else if (shifting)
      gear_next = MIDDLE;
    else if (settling)
      gear_next = FINE;
    else
      gear_next = gear_now;
  end

  assign fine_gear = (gear_now == FINE);
  assign acquiring = (gear_now == ACQUIRE);
  assign ki        = gain(gear_now, KI_ACQ, KI_MID, KI_FINE);
  assign kp        = gain(gear_now, KP_ACQ, KP_MID, KP_FINE);
  assign kpi       = gain(gear_now, KP_ACQ + KI_ACQ, KP_MID + KI_MID, KP_FINE + KI_FINE);
  assign kp_next   = gain(gear_next, KP_ACQ, KP_MID, KP_FINE);
  assign kpi_next  = gain(gear_next, KP_ACQ + KI_ACQ, KP_MID + KI_MID, KP_FINE + KI_FINE);

  // Integrator, which falls when early says the DCO is slow
  assign preset_start    = 20'({preset, EXTRA_BITS'(0)});
  assign start           = loaded ? 20'(integrator) : preset_start;
  assign integrator_up   = step_within(start, ki, 20'(LOW_LIMIT), 20'(HIGH_LIMIT));
  assign integrator_down = step_within(start, -ki, 20'(LOW_LIMIT), 20'(HIGH_LIMIT));
  assign stepped         = early ? integrator_down : integrator_up;

  // Mean word of the balanced window. Going back m cycles, the integrator
  // was KI times the sum of the m newest decisions' signs away, and each word
  // was its integrator +- KP, so the window's words sum to BALANCE_WINDOW times
  // the new integrator plus window_excess. The window lies in the middle gear.
  always_comb begin
    weighted = '0;
    for (int age = 0; age < BALANCE_WINDOW - 1; age++)
      if (history_next[age])
        weighted = weighted + 8'(BALANCE_WINDOW - 1 - age);
  end

  assign window_excess = 20'(2 * KI_MID) * 20'(weighted) - 20'(KI_MID * RAMP_SUM)
                       + 20'(KP_MID * BALANCE_WINDOW) - 20'(2 * KP_MID) * 20'(early_count);
  assign window_mean   = step_within(stepped, window_excess >>> WINDOW_BITS, 20'(LOW_LIMIT), 20'(HIGH_LIMIT));

  always_comb begin
    if (shift_load && shifting)
      next_integrator = 20'({shift_word, EXTRA_BITS'(0)});
    else if (settling)
      next_integrator = window_mean;
    else
      next_integrator = stepped;
  end

  // Next cycle's word for either sign of its early. Clamping the integrator
  // and then the word is the same as one clamp of the integrator +- (KI + KP)
  // with the far limit moved in by KP. We work it out a cycle ahead so that
  // early only has to pick one of two registers before the modulator.
  assign ahead_up   = step_within(next_integrator, kpi_next, 20'(LOW_LIMIT) + kp_next, 20'(HIGH_LIMIT));
  assign ahead_down = step_within(next_integrator, -kpi_next, 20'(LOW_LIMIT), 20'(HIGH_LIMIT) - kp_next);

  // The first word after release comes straight from the preset. The preset
  // holds still while the loop runs, so this path is false for timing.
  assign preset_up   = step_within(preset_start, kpi, 20'(LOW_LIMIT) + kp, 20'(HIGH_LIMIT));
  assign preset_down = step_within(preset_start, -kpi, 20'(LOW_LIMIT), 20'(HIGH_LIMIT) - kp);

  always_comb begin
    if (loaded)
      tune = early ? word_down_ahead : word_up_ahead;
    else
      tune = early ? preset_down[16:EXTRA_BITS] : preset_up[16:EXTRA_BITS];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator      <= '0;
      word_up_ahead   <= '0;
      word_down_ahead <= '0;
      loaded          <= 1'b0;
      history         <= '0;
      seen            <= '0;
      run             <= '0;
      gear            <= ACQUIRE;
      dwell           <= '0;
    end else begin
      integrator      <= next_integrator[16:0];
      word_up_ahead   <= ahead_up[16:EXTRA_BITS];
      word_down_ahead <= ahead_down[16:EXTRA_BITS];
      loaded          <= 1'b1;
      gear            <= gear_next;
      if (gear_now != MIDDLE)
        dwell <= '0;
      else if (dwell != '1)
        dwell <= dwell + 1'b1;
      history         <= history_next;
      seen            <= seen_next;
      run             <= (falling_back && gear_now == FINE) ? '0 : run_next;
    end
  end

endmodule
