// Lock, band and holdover decisions that read the loop every ckv32 cycle.
// Each window of 64 cycles averages the applied word, notes its longest run of
// one PD sign, its balance and any clamp, and is published with a toggle for
// the ref_clk domain to copy. The mean of a settled window is the word that
// the gear shift may load and the one that band confirmation judges. The lock
// flag sets on a clean fine-gear window and clears on a mean outside 4 to 11,
// a word held at a clamp, a lost REF or a fall-back to the acquisition gear,
// but not on a change between the fine and middle gears.

module loop_monitor #(
  parameter int RUN_LIMIT   = 32,
  parameter int SETTLE_RUN  = 8,
  parameter int SETTLE_SPREAD = 8,
  parameter int REF_TIMEOUT = 8
) (
  input  logic        ckv32,
  input  logic        rst_n,
  input  logic        early,
  input  logic [10:0] word,
  input  logic        fine_gear,
  input  logic        acquiring,
  input  logic        ref_toggle,
  input  logic [10:0] preset,
  input  logic        preset_settled,
  output logic        freeze,
  output logic [10:0] hold_word,
  output logic        report_toggle,
  output logic [10:0] report_mean,
  output logic        report_settled,
  output logic        report_in_band,
  output logic        report_clamped,
  output logic        lock_flag
);

  // Mean fine codes in 4.7 format
  localparam logic [10:0] LOCK_LOW  = 11'd512;
  localparam logic [10:0] LOCK_HIGH = 11'd1408;
  localparam logic [10:0] BAND_LOW  = 11'd576;
  localparam logic [10:0] BAND_HIGH = 11'd1344;
  localparam logic [10:0] MIDDLE    = 11'd960;
  localparam logic [10:0] STEADY    = 11'd32;

  // The filter's clamps as they reach the word
  localparam logic [10:0] CLAMP_LOW  = 11'd256;
  localparam logic [10:0] CLAMP_HIGH = 11'd1791;

  localparam int RUN_BITS = $clog2(RUN_LIMIT + 2);
  localparam logic [RUN_BITS-1:0] RUN_FULL = RUN_BITS'(RUN_LIMIT + 1);

  logic                ref_dead;
  logic                early_seen;
  logic [RUN_BITS-1:0] run, longest, run_next, longest_next;
  logic [5:0]          position;
  logic [6:0]          early_count, early_total;
  logic [16:0]         sum, total;
  logic [10:0]         word_seen, mean, last_mean;
  logic                window_fine, fine_seen, fine_start;
  logic                started;
  logic                window_end, mean_in_lock, balanced, alternating, steady, clean;
  logic                last_balanced;
  logic [10:0]         change;
  logic [11:0]         pair;
  logic [10:0]         reported;
  logic [6:0]          clamped;
  logic                clamp_held, lose;

  // REF watchdog and holdover
  activity_monitor #(.TIMEOUT(REF_TIMEOUT)) ref_watch (
    .clk(ckv32), .rst_n(rst_n), .toggle(ref_toggle), .dead(ref_dead)
  );

  always_ff @(posedge ckv32 or negedge rst_n) begin
    if (!rst_n)
      freeze <= 1'b0;
    else if (ref_dead)
      freeze <= 1'b1;
  end

  // Run length of one PD sign
  assign run_next     = (early != early_seen) ? RUN_BITS'(1) : (run == RUN_FULL) ? run : run + 1'b1;
  assign longest_next = (run_next > longest) ? run_next : longest;

  // Window of 64 cycles. The word is registered first to keep the adder off
  // the loop's own path from early to the modulator.
  assign total        = sum + 17'(word_seen);
  assign mean         = total[16:6];
  assign window_end   = (position == 6'd63);
  assign early_total  = early_count + 7'(early);
  assign mean_in_lock = (mean >= LOCK_LOW) && (mean <= LOCK_HIGH);
  assign balanced     = (longest_next <= RUN_BITS'(RUN_LIMIT));

  // A window is settled when no run exceeds SETTLE_RUN and the early decisions
  // are within SETTLE_SPREAD of half, since a phase still slewing through it
  // would bias its mean. Near a clamp the acquisition gear's step is cut on one
  // side, so its decisions never split evenly there, and a balanced window
  // whose mean stays within a quarter unit of the one before counts as well.
  assign alternating  = (longest_next <= RUN_BITS'(SETTLE_RUN))
                     && (early_total >= 7'(32 - SETTLE_SPREAD)) && (early_total <= 7'(32 + SETTLE_SPREAD));
  assign change       = (mean > last_mean) ? mean - last_mean : last_mean - mean;
  assign steady       = last_balanced && balanced && (change <= STEADY);

  // A steady window reports the mean of itself and the window before, which
  // halves the scatter that the acquisition gear's limit cycle leaves in one
  // window's mean, about 0.3 unit at the fast corner
  assign pair         = 12'(mean) + 12'(last_mean) + 12'd1;
  assign reported     = steady ? pair[11:1] : mean;
  assign clean        = window_fine && fine_gear && balanced && mean_in_lock && !clamp_held && !freeze;

  // A window starts afresh when the filter reaches the fine gear, so that the
  // first clean window can follow at once
  assign fine_start = fine_gear && !fine_seen;

  // Word at a clamp for 64 cycles in a row
  assign clamp_held = clamped[6];

  // Loss of lock. The acquisition step of about 1.6 MHz gives the serializer a
  // limit cycle near 15 ps peak to peak, so a fall-back there is a loss.
  assign lose = lock_flag && (freeze || clamp_held || acquiring || (window_end && !mean_in_lock));

  always_ff @(posedge ckv32 or negedge rst_n) begin
    if (!rst_n) begin
      early_seen      <= 1'b0;
      started         <= 1'b0;
      word_seen       <= MIDDLE;
      run             <= '0;
      longest         <= '0;
      position        <= '0;
      early_count     <= '0;
      sum             <= '0;
      window_fine     <= 1'b1;
      fine_seen       <= 1'b0;
      clamped         <= '0;
      last_mean       <= MIDDLE;
      hold_word       <= MIDDLE;
      report_toggle   <= 1'b0;
      report_mean     <= MIDDLE;
      report_settled  <= 1'b0;
      last_balanced   <= 1'b0;
      report_in_band  <= 1'b0;
      report_clamped  <= 1'b0;
      lock_flag       <= 1'b0;
    end else begin
      early_seen <= early;
      fine_seen  <= fine_gear;
      word_seen  <= word;
      run        <= run_next;

      if (word_seen == CLAMP_LOW || word_seen == CLAMP_HIGH)
        clamped <= clamp_held ? clamped : clamped + 1'b1;
      else
        clamped <= '0;

      // A loop restarted at a mean that it has settled at before reports that
      // mean as settled until its first window ends, so the gear need not wait
      started <= 1'b1;
      if (!started && preset_settled) begin
        report_mean    <= preset;
        report_settled <= 1'b1;
        last_balanced  <= 1'b1;
        last_mean      <= preset;
      end

      if (lose || window_end || fine_start) begin
        position    <= '0;
        early_count <= '0;
        sum         <= '0;
        longest     <= '0;
        window_fine <= 1'b1;
      end else begin
        position    <= position + 1'b1;
        early_count <= early_total;
        sum         <= total;
        longest     <= longest_next;
        window_fine <= window_fine && fine_gear;
      end

      if (window_end) begin
        report_toggle   <= !report_toggle;
        report_mean     <= reported;
        report_settled  <= (alternating || steady) && !freeze;
        last_balanced   <= balanced;
        report_in_band  <= (reported >= BAND_LOW) && (reported <= BAND_HIGH);
        report_clamped  <= clamp_held;

        // Holdover takes the mean of the window before last, because the last
        // one can hold the run-off of the cycles before a lost REF was seen
        if (!freeze) begin
          last_mean <= mean;
          hold_word <= last_mean;
        end
      end

      // A cleared flag stays low for a whole window, so that the other domain
      // always sees it
      if (lose)
        lock_flag <= 1'b0;
      else if (window_end && clean)
        lock_flag <= 1'b1;
    end
  end

endmodule
