// Start-up sequencer of the PLL in the ref_clk domain, which powers the bias
// and the DCO, runs the band search with the fine bank at code 8, restarts the
// divider with the ckv32 logic in reset and closes the loop at a mean fine code
// of 7.5. Band confirmation moves the coarse code by one LSB while the settled
// mean lies more than half an LSB from 7.5, at most twice, and keeps the band
// tried nearest 7.5 before the loop's gear may shift. A lost lock or a REF back
// from holdover restarts the loop in the band it has. Only a count that stays
// wrong there, a word at a clamp, a mean outside 4 to 11, a time-out or a dead
// DCO clock lead back to band search. A REF gap seen by the DCO-clock watchdog
// restarts a search, or restarts confirmation in the same band, and a failed
// search is declared only once the watchdog has had time to report a gap. A
// count that jumps against the one before, with the code held, is taken as a
// gap too short for the watchdog.

module sequencer #(
  parameter int BIAS_CYCLES    = 16,
  parameter int START_CYCLES   = 32,
  parameter int ARM_CYCLES     = 3,
  parameter int RESTART_CYCLES = 6,
  parameter int STEP_CYCLES    = 2,
  parameter int CONFIRM_LIMIT  = 4000,
  parameter int ACQUIRE_LIMIT  = 4000,
  parameter int FAIL_WAIT      = 32
) (
  input  logic        ref_clk,
  input  logic        rst_n,

  // Controls and presets
  input  logic        enable,
  input  logic        preset_mode,
  input  logic [8:0]  coarse_setting,
  input  logic [10:0] integ_setting,

  // Band search
  output logic        search_start,
  input  logic [8:0]  search_code,
  input  logic        search_done,
  input  logic        search_fail,
  input  logic [7:0]  lsb_rate,

  // Monitors
  input  logic        clock_dead,
  input  logic        ref_lost,
  input  logic        ref_gap,
  input  logic [5:0]  count,
  input  logic        loop_locked,
  input  logic        report_new,
  input  logic [10:0] report_mean,
  input  logic        report_settled,
  input  logic        report_in_band,
  input  logic        report_clamped,
  output logic        monitor_clear,
  input  logic        block_done,
  input  logic        block_ok,

  // Analog controls and the ckv32 domain
  output logic        bias_en,
  output logic        dco_en,
  output logic        arm,
  output logic        loop_run,
  output logic        gear_enable,
  output logic [8:0]  coarse,
  output logic [10:0] integ_preset,
  output logic        preset_settled,

  // Status
  output logic        locked,
  output logic        cal_fail,
  output logic [3:0]  state,
  output logic [1:0]  moves,
  output logic [2:0]  searches,
  output logic [9:0]  search_cycles
);

  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] BIAS    = 4'd1;
  localparam logic [3:0] START   = 4'd2;
  localparam logic [3:0] SEARCH  = 4'd3;
  localparam logic [3:0] FAILED  = 4'd4;
  localparam logic [3:0] RESTART = 4'd5;
  localparam logic [3:0] CONFIRM = 4'd6;
  localparam logic [3:0] ACQUIRE = 4'd7;
  localparam logic [3:0] LOCKED  = 4'd8;

  localparam logic [10:0] SEARCH_FINE = 11'd1024;
  localparam logic [10:0] MIDDLE      = 11'd960;
  localparam logic [10:0] LOCK_LOW    = 11'd512;
  localparam logic [10:0] LOCK_HIGH   = 11'd1408;
  localparam logic [11:0] WORD_LOW    = 12'd256;
  localparam logic [11:0] WORD_HIGH   = 12'd1791;

  logic [11:0] timer;
  logic [8:0]  coarse_code;
  logic        relock, recovering, park, last_up, count_ok, failing;
  logic [8:0]  best_code;
  logic [10:0] best_mean, best_distance, distance;
  logic        nearer, far, go_search, move_up, move_down, turning;
  logic        judged;
  logic        watched, timed_out, mean_in_lock, band_lost;
  logic [11:0] band_step, half_band, mean_wide;
  logic [10:0] preset_up, preset_down;
  logic [5:0]  last_count, count_step;
  logic [8:0]  last_coarse;
  logic [1:0]  count_age;
  logic        count_jump, loop_jump, search_gap, confirm_gap;

  // The search drives the bank directly while it runs, so that a new code
  // reaches the DCO on the edge that the search counts from
  assign coarse = (state == SEARCH) ? search_code : coarse_code;

  assign go_search = (state == START) && (timer >= 12'(START_CYCLES)) && !clock_dead && !preset_mode;
  assign search_start = go_search;

  assign watched   = (state == CONFIRM) || (state == ACQUIRE) || (state == LOCKED);
  assign timed_out = ((state == CONFIRM) && (timer == 12'(CONFIRM_LIMIT)))
                  || ((state == ACQUIRE) && (timer == 12'(ACQUIRE_LIMIT)));

  // Band confirmation. The search's counts per LSB (4.4, 256-cycle counts) are
  // read as fine units per LSB, since a count is close to a fine unit, so
  // band_step is one LSB in 4.7 and half_band half of it.
  assign band_step = {1'b0, lsb_rate, 3'd0};
  assign half_band = {2'b0, lsb_rate, 2'd0};
  assign mean_wide = {1'b0, report_mean};
  assign distance  = (report_mean > MIDDLE) ? report_mean - MIDDLE : MIDDLE - report_mean;
  assign nearer    = distance < best_distance;
  assign far       = !report_in_band || ({1'b0, distance} > half_band);
  assign move_up   = (report_mean > MIDDLE) && (coarse_code != 9'd511);
  assign move_down = (report_mean < MIDDLE) && (coarse_code != 9'd0);

  // A move back towards the band before is never made, since that band's mean is known
  assign turning   = (moves != 2'd0) && ((report_mean > MIDDLE) != last_up);

  // A window is judged once it has settled, or at once if the word sits at a
  // clamp, where the PD never alternates
  assign judged = report_new && (report_settled || report_clamped);

  // A higher coarse code is a lower frequency
  assign preset_up   = 11'((mean_wide < WORD_LOW + band_step) ? WORD_LOW : mean_wide - band_step);
  assign preset_down = 11'((mean_wide + band_step > WORD_HIGH) ? WORD_HIGH : mean_wide + band_step);

  // Reacquisition in the band held fails on a wrong count, a word at a clamp
  // or a judged mean that lock could never accept
  assign mean_in_lock = (report_mean >= LOCK_LOW) && (report_mean <= LOCK_HIGH);
  assign band_lost    = (block_done && !block_ok) || (judged && (report_clamped || !mean_in_lock));

  // Only a return to a band already judged restarts at a mean settled in that
  // band with the divider running
  assign preset_settled = relock && !park;

  // Count jumps. With the code held, one cycle's count differs from the one
  // before by at most 3, one for the DCO's own rate and two for a snapshot
  // word read one off where REF sits on its retiming edge. The first count
  // after a REF gap spans the gap and reads anywhere from 16 to 47, so a
  // larger step marks a gap too short for the watchdog, or a REF phase jump.
  // The two counts after a code change hold the change and are not compared.
  assign count_step  = (count > last_count) ? count - last_count : last_count - count;
  assign count_jump  = (count_age == 2'd3) && (count_step > 6'd3);
  assign loop_jump   = count_jump && (timer >= 12'd4);
  assign search_gap  = ref_gap || count_jump;
  assign confirm_gap = ref_lost || ref_gap || loop_jump;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      last_count  <= 6'd32;
      last_coarse <= 9'd256;
      count_age   <= '0;
    end else begin
      last_count  <= count;
      last_coarse <= coarse;
      if (coarse != last_coarse)
        count_age <= '0;
      else if (count_age != 2'd3)
        count_age <= count_age + 1'b1;
    end
  end

  // Registered, since it crosses into the ckv32 domain
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      gear_enable <= 1'b0;
    else
      gear_enable <= loop_run && ((state == ACQUIRE) || (state == LOCKED));
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      timer         <= '0;
      bias_en       <= 1'b0;
      dco_en        <= 1'b0;
      arm           <= 1'b0;
      loop_run      <= 1'b0;
      coarse_code   <= 9'd256;
      integ_preset  <= SEARCH_FINE;
      monitor_clear <= 1'b0;
      locked        <= 1'b0;
      cal_fail      <= 1'b0;
      moves         <= '0;
      searches      <= '0;
      relock        <= 1'b0;
      recovering    <= 1'b0;
      park          <= 1'b1;
      last_up       <= 1'b0;
      count_ok      <= 1'b0;
      failing       <= 1'b0;
      best_code     <= 9'd256;
      best_mean     <= MIDDLE;
      best_distance <= '1;
      search_cycles <= '0;
    end else begin
      monitor_clear <= 1'b0;
      if (timer != '1)
        timer <= timer + 1'b1;

      if (block_done)
        count_ok <= block_ok;

      if (!enable) begin
        state       <= IDLE;
        bias_en     <= 1'b0;
        dco_en      <= 1'b0;
        arm         <= 1'b0;
        loop_run    <= 1'b0;
        locked      <= 1'b0;
        cal_fail    <= 1'b0;
        coarse_code <= 9'd256;
        searches    <= '0;
        recovering  <= 1'b0;
        failing     <= 1'b0;

      // Dead clocks, holdover and time-outs while the loop runs
      end else if (watched && clock_dead) begin
        state        <= START;
        timer        <= '0;
        loop_run     <= 1'b0;
        locked       <= 1'b0;
        coarse_code  <= 9'd256;
        integ_preset <= SEARCH_FINE;
      // A REF lost in confirmation restarts confirmation in the same band,
      // with the divider restarted and the moves and best band kept
      end else if ((state == CONFIRM) && confirm_gap) begin
        state    <= RESTART;
        timer    <= '0;
        loop_run <= 1'b0;
        park     <= 1'b1;
      end else if (watched && ref_lost) begin
        state        <= RESTART;
        timer        <= '0;
        loop_run     <= 1'b0;
        locked       <= 1'b0;
        relock       <= 1'b1;
        recovering   <= 1'b1;
        park         <= 1'b1;
        integ_preset <= report_mean;
      end else if (timed_out) begin
        state        <= START;
        timer        <= '0;
        loop_run     <= 1'b0;
        coarse_code  <= 9'd256;
        integ_preset <= SEARCH_FINE;

      end else begin
        case (state)
          IDLE: begin
            state   <= BIAS;
            timer   <= '0;
            bias_en <= 1'b1;
          end

          BIAS:
            if (timer == 12'(BIAS_CYCLES - 1)) begin
              state        <= START;
              timer        <= '0;
              dco_en       <= 1'b1;
              coarse_code  <= 9'd256;
              integ_preset <= SEARCH_FINE;
            end

          START:
            if (timer >= 12'(START_CYCLES) && !clock_dead) begin
              timer <= '0;
              if (preset_mode) begin
                state        <= RESTART;
                coarse_code  <= coarse_setting;
                integ_preset <= integ_setting;
                relock       <= 1'b1;
                park         <= 1'b1;
              end else begin
                state         <= SEARCH;
                search_cycles <= '0;
                recovering    <= 1'b0;
                if (searches != '1)
                  searches <= searches + 1'b1;
              end
            end

          // The band search holds its failure for FAIL_WAIT cycles, which
          // covers the watchdog's report of a gap that ended just before the
          // search did. A search that met a gap starts again at once.
          SEARCH: begin
            if (search_cycles != '1)
              search_cycles <= search_cycles + 1'b1;
            if (clock_dead) begin
              state   <= START;
              timer   <= '0;
              failing <= 1'b0;
            end else if (search_gap) begin
              state   <= START;
              timer   <= 12'(START_CYCLES);
              failing <= 1'b0;
            end else if (failing) begin
              if (timer == 12'(FAIL_WAIT - 1)) begin
                state    <= FAILED;
                failing  <= 1'b0;
                cal_fail <= 1'b1;
              end
            end else if (search_done) begin
              coarse_code <= search_code;
              timer       <= '0;
              if (search_fail) begin
                failing <= 1'b1;
              end else begin
                state         <= RESTART;
                integ_preset  <= MIDDLE;
                moves         <= '0;
                relock        <= 1'b0;
                park          <= 1'b1;
                best_distance <= '1;
              end
            end
          end

          FAILED: ;

          // The ckv32 logic is already in reset when arm rises, and arm falls
          // just after a REF edge, which the park restart needs. The loop is
          // released once the first ckv32 edge after the restart has passed.
          // A band step in confirmation leaves the divider running, because
          // ckv32 is still in phase with REF and a park would throw that away.
          // After a window at a clamp the phase has run off, so the divider
          // restarts as usual. A REF gap starts the restart over with a park.
          // The count monitor is held clear throughout, because a block that
          // spans the restart, or a REF jump before it, ends at a random
          // moment and could otherwise end on the first cycle of acquisition.
          RESTART: begin
            arm           <= park && (timer < 12'(ARM_CYCLES));
            monitor_clear <= 1'b1;
            if (ref_gap) begin
              timer <= '0;
              park  <= 1'b1;
              arm   <= 1'b0;
            end else if (timer == (park ? 12'(RESTART_CYCLES) : 12'(STEP_CYCLES))) begin
              state         <= relock ? ACQUIRE : CONFIRM;
              timer         <= '0;
              loop_run      <= 1'b1;
              count_ok      <= 1'b0;
            end
          end

          CONFIRM:
            if (judged) begin
              if (nearer) begin
                best_code     <= coarse_code;
                best_mean     <= report_mean;
                best_distance <= distance;
              end
              if (far && moves != 2'd2 && !turning && (move_up || move_down)) begin
                state    <= RESTART;
                timer    <= '0;
                loop_run <= 1'b0;
                park     <= report_clamped;
                moves    <= moves + 1'b1;
                last_up  <= move_up;
                if (move_up) begin
                  coarse_code  <= coarse_code + 1'b1;
                  integ_preset <= preset_up;
                end else begin
                  coarse_code  <= coarse_code - 1'b1;
                  integ_preset <= preset_down;
                end
              end else if (!nearer && best_code != coarse_code) begin
                state        <= RESTART;
                timer        <= '0;
                loop_run     <= 1'b0;
                relock       <= 1'b1;
                park         <= 1'b0;
                coarse_code  <= best_code;
                integ_preset <= best_mean;
              end else begin
                state         <= ACQUIRE;
                monitor_clear <= 1'b1;
                count_ok      <= 1'b0;
              end
            end

          // A count jump in acquisition is a REF phase jump, which the loop
          // would take thousands of cycles to slew, so the divider restarts
          // in the same band as after a loss of lock
          ACQUIRE:
            if (loop_jump) begin
              state        <= RESTART;
              timer        <= '0;
              loop_run     <= 1'b0;
              relock       <= 1'b1;
              recovering   <= 1'b1;
              park         <= 1'b1;
              integ_preset <= report_mean;
            end else if (recovering && band_lost) begin
              state        <= START;
              timer        <= '0;
              loop_run     <= 1'b0;
              recovering   <= 1'b0;
              coarse_code  <= 9'd256;
              integ_preset <= SEARCH_FINE;
            end else if (count_ok && loop_locked) begin
              state      <= LOCKED;
              locked     <= 1'b1;
              recovering <= 1'b0;
            end

          // The coarse code holds in lock. A loss restarts the loop in the same
          // band at the last window's mean.
          LOCKED:
            if ((block_done && !block_ok) || !loop_locked) begin
              state        <= RESTART;
              timer        <= '0;
              loop_run     <= 1'b0;
              locked       <= 1'b0;
              relock       <= 1'b1;
              recovering   <= 1'b1;
              park         <= 1'b1;
              integ_preset <= report_mean;
            end

          default:
            state <= IDLE;
        endcase
      end
    end
  end

endmodule
