// Logic of the transmit-clock PLL with its two clock domains.
// The ref_clk side runs start-up, band search, the count and clock monitors and
// the registers. The ckv32 side runs the loop and the decisions that read it
// every cycle. Only slow flags, toggles and handshaken words cross between them.

module txpll_top (
  input  logic        ref_clk,
  input  logic        ckv32,
  input  logic        rst_n,

  input  logic        early,
  input  logic [4:0]  snap,
  output logic        bias_en,
  output logic        dco_en,
  output logic        arm,
  output logic [8:0]  coarse,
  output logic [15:0] f_sel,
  output logic        lock,

  input  logic [2:0]  bus_addr,
  input  logic        bus_write,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata
);

  // ref_clk domain
  logic        ref_rst_n;
  logic [1:0]  ref_activity;
  logic        ref_toggle;
  logic        enable, preset_mode;
  logic [8:0]  coarse_setting, coarse_code, search_code;
  logic [10:0] integ_setting, integ_preset;
  logic        preset_settled;
  logic        search_start, search_done, search_fail;
  logic [7:0]  lsb_rate;
  logic [5:0]  count;
  logic        monitor_clear, block_done, block_ok;
  logic [11:0] block_sum;
  logic        clock_dead, ref_lost, loop_locked;
  logic        gap_seen, gap_ack, ref_gap;
  logic        report_sync, report_seen, report_new;
  logic [10:0] mean_code;
  logic        report_settled_copy, report_in_band_copy, report_clamped_copy;
  logic        loop_run, gear_enable, locked, cal_fail;
  logic [3:0]  state;
  logic [1:0]  moves;
  logic [2:0]  searches;
  logic [9:0]  search_cycles;

  // ckv32 domain
  logic        clock_rst_n, loop_rst_n;
  logic [1:0]  clock_activity;
  logic        clock_toggle;
  logic [10:0] word, hold_word;
  logic        fine_gear, acquiring, gear_allowed, freeze;
  logic        ref_dead, gap_flag, gap_pending, gap_acked;
  logic        report_toggle, report_in_band, report_clamped;
  logic [10:0] report_mean;
  logic        report_settled;
  logic        lock_flag;

  // Resets
  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .sync_rst_n(ref_rst_n));
  reset_sync clock_reset (.clk(ckv32), .rst_n(rst_n), .sync_rst_n(clock_rst_n));
  reset_sync loop_reset (.clk(ckv32), .rst_n(loop_run), .sync_rst_n(loop_rst_n));

  // Activity toggles for the other domain's watchdog. Each holds for two cycles
  // of its own clock, because a toggle on every edge, sampled by a clock in
  // lock with it, can read as stuck when the edges dither about each other.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      ref_activity <= '0;
    else
      ref_activity <= ref_activity + 1'b1;
  end

  always_ff @(posedge ckv32 or negedge clock_rst_n) begin
    if (!clock_rst_n)
      clock_activity <= '0;
    else
      clock_activity <= clock_activity + 1'b1;
  end

  assign ref_toggle   = ref_activity[1];
  assign clock_toggle = clock_activity[1];

  activity_monitor #(.TIMEOUT(16)) clock_watch (
    .clk(ref_clk), .rst_n(ref_rst_n), .toggle(clock_toggle), .dead(clock_dead)
  );

  // REF watchdog on the DCO clock. It runs whenever the DCO does, search and
  // confirmation included, because the ref_clk logic stops with REF and its
  // first count after a gap spans the gap. A gap raises a sticky flag while
  // REF is still away, so the ref_clk side sees it on its second edge back,
  // before that count is used. The flag falls once the ref_clk side has
  // answered and REF runs again, and a gap met before the answer has fallen
  // waits as pending.
  activity_monitor #(.TIMEOUT(8)) ref_watch (
    .clk(ckv32), .rst_n(clock_rst_n), .toggle(ref_toggle), .dead(ref_dead)
  );

  sync2 gap_ack_sync (.clk(ckv32), .rst_n(clock_rst_n), .d(gap_ack), .q(gap_acked));

  always_ff @(posedge ckv32 or negedge clock_rst_n) begin
    if (!clock_rst_n) begin
      gap_flag    <= 1'b0;
      gap_pending <= 1'b0;
    end else if (gap_flag) begin
      if (gap_acked && !ref_dead)
        gap_flag <= 1'b0;
    end else if (!gap_acked && (ref_dead || gap_pending)) begin
      gap_flag    <= 1'b1;
      gap_pending <= 1'b0;
    end else if (ref_dead) begin
      gap_pending <= 1'b1;
    end
  end

  // Flags from the ckv32 domain
  sync2 ref_lost_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(freeze), .q(ref_lost));
  sync2 gap_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(gap_flag), .q(gap_seen));

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      gap_ack <= 1'b0;
    else
      gap_ack <= gap_seen;
  end

  assign ref_gap = gap_seen && !gap_ack;
  sync2 lock_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(lock_flag), .q(loop_locked));

  // Window reports cross on a toggle and are copied once it has settled here.
  // The report registers hold for 64 ckv32 cycles, far longer than the copy takes.
  sync2 report_sync_stage (.clk(ref_clk), .rst_n(ref_rst_n), .d(report_toggle), .q(report_sync));

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      report_seen          <= 1'b0;
      report_new           <= 1'b0;
      mean_code            <= 11'd960;
      report_settled_copy  <= 1'b0;
      report_in_band_copy  <= 1'b0;
      report_clamped_copy  <= 1'b0;
    end else begin
      report_seen <= report_sync;
      report_new  <= (report_sync != report_seen);
      if (report_sync != report_seen) begin
        mean_code            <= report_mean;
        report_settled_copy  <= report_settled;
        report_in_band_copy  <= report_in_band;
        report_clamped_copy  <= report_clamped;
      end
    end
  end

  // Count, search and sequence
  freq_monitor counter (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .snap(snap), .clear(monitor_clear),
    .count(count), .block_done(block_done), .block_ok(block_ok), .block_sum(block_sum)
  );

  band_search search (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .start(search_start), .count(count),
    .code(search_code), .done(search_done), .fail(search_fail), .lsb_rate(lsb_rate)
  );

  sequencer control (
    .ref_clk(ref_clk), .rst_n(ref_rst_n),
    .enable(enable), .preset_mode(preset_mode),
    .coarse_setting(coarse_setting), .integ_setting(integ_setting),
    .search_start(search_start), .search_code(search_code),
    .search_done(search_done), .search_fail(search_fail), .lsb_rate(lsb_rate),
    .clock_dead(clock_dead), .ref_lost(ref_lost), .ref_gap(ref_gap), .count(count), .loop_locked(loop_locked),
    .report_new(report_new), .report_mean(mean_code),
    .report_settled(report_settled_copy), .report_in_band(report_in_band_copy),
    .report_clamped(report_clamped_copy),
    .monitor_clear(monitor_clear), .block_done(block_done), .block_ok(block_ok),
    .bias_en(bias_en), .dco_en(dco_en), .arm(arm), .loop_run(loop_run), .gear_enable(gear_enable),
    .coarse(coarse_code), .integ_preset(integ_preset), .preset_settled(preset_settled),
    .locked(locked), .cal_fail(cal_fail), .state(state), .moves(moves),
    .searches(searches), .search_cycles(search_cycles)
  );

  txpll_regs registers (
    .ref_clk(ref_clk), .rst_n(ref_rst_n),
    .bus_addr(bus_addr), .bus_write(bus_write), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .enable(enable), .preset_mode(preset_mode),
    .coarse_setting(coarse_setting), .integ_setting(integ_setting),
    .lock(locked && loop_locked), .cal_fail(cal_fail), .clock_dead(clock_dead),
    .holdover(ref_lost), .state(state), .moves(moves), .searches(searches), .coarse(coarse_code),
    .mean_code(mean_code), .block_sum(block_sum), .search_cycles(search_cycles)
  );

  // Loop and its monitor. The loop takes the presets while it is in reset and
  // loads them on release, which is the handshake for the coarse code and the
  // integrator, and the monitor takes preset_settled the same way. The gear
  // waits for the sequencer and for a settled window, whose mean word the
  // integrator takes as the gear shifts.
  sync2 gear_sync (.clk(ckv32), .rst_n(loop_rst_n), .d(gear_enable), .q(gear_allowed));

  txpll_loop loop (
    .ckv32(ckv32), .rst_n(loop_run), .early(early), .gear_enable(gear_allowed && report_settled),
    .shift_load(1'b1), .shift_word(report_mean),
    .coarse_preset(coarse_code), .integ_preset(integ_preset),
    .freeze(freeze), .hold_word(hold_word),
    .coarse(coarse), .f_sel(f_sel), .word(word), .fine_gear(fine_gear), .acquiring(acquiring)
  );

  loop_monitor monitor (
    .ckv32(ckv32), .rst_n(loop_rst_n), .early(early), .word(word),
    .fine_gear(fine_gear), .acquiring(acquiring), .ref_toggle(ref_toggle), .preset(integ_preset), .preset_settled(preset_settled),
    .freeze(freeze), .hold_word(hold_word),
    .report_toggle(report_toggle), .report_mean(report_mean), .report_settled(report_settled),
    .report_in_band(report_in_band), .report_clamped(report_clamped), .lock_flag(lock_flag)
  );

  assign lock = locked && lock_flag;

endmodule
