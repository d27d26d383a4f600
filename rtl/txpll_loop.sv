// Loop logic of the transmit-clock PLL in the ckv32 domain.
// The phase detector's early bit from one edge goes through the PI filter, the
// modulator and DWA, and lands in f_sel at the next edge. Reset asserts at once
// and releases two clean ckv32 cycles after rst_n rises. Until the first edge
// after release the outputs show the presets. While freeze is high the modulator
// takes hold_word in place of the filter's word (holdover). The gear may shift
// only while gear_enable is high, and with shift_load high the integrator takes
// shift_word as it does. With start_fine high the filter starts in the fine gear
// at the integrator preset. acquiring shows the acquisition gear, for the
// loss-of-lock rule.

module txpll_loop #(
  parameter int KP_ACQ      = 32768,
  parameter int KI_ACQ      = 256,
  parameter int KP_MID      = 2048,
  parameter int KI_MID      = 128,
  parameter int KP_FINE     = 864,
  parameter int KI_FINE     = 8,
  parameter int GEAR_RUN    = 3
) (
  input  logic        ckv32,
  input  logic        rst_n,
  input  logic        early,
  input  logic [8:0]  coarse_preset,
  input  logic [10:0] integ_preset,
  input  logic        start_fine = 1'b0,
  input  logic        gear_enable = 1'b1,
  input  logic        shift_load = 1'b0,
  input  logic [10:0] shift_word = 11'd0,
  input  logic        freeze = 1'b0,
  input  logic [10:0] hold_word = 11'd0,
  output logic [8:0]  coarse,
  output logic [15:0] f_sel,
  output logic [10:0] word,
  output logic        fine_gear,
  output logic        acquiring
);

  logic [1:0]  reset_sync;
  logic        loop_rst_n;
  logic        running;
  logic [8:0]  coarse_code;
  logic [10:0] tune;
  logic        dither;
  logic signed [2:0] offset;
  logic signed [5:0] units;
  logic [15:0] f_sel_code;
  logic [16:0] preset_ramp;

  // Reset synchroniser
  always_ff @(posedge ckv32 or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign loop_rst_n = reset_sync[1];

  always_ff @(posedge ckv32 or negedge loop_rst_n) begin
    if (!loop_rst_n) begin
      running     <= 1'b0;
      coarse_code <= '0;
    end else begin
      running     <= 1'b1;
      if (!running)
        coarse_code <= coarse_preset;
    end
  end

  // Filter, modulator and unit selection
  loop_filter #(
    .KP_ACQ(KP_ACQ), .KI_ACQ(KI_ACQ), .KP_MID(KP_MID), .KI_MID(KI_MID), .KP_FINE(KP_FINE), .KI_FINE(KI_FINE),
    .GEAR_RUN(GEAR_RUN)
  ) filter (
    .clk(ckv32), .rst_n(loop_rst_n), .early(early), .shift_enable(gear_enable),
    .shift_load(shift_load), .shift_word(shift_word), .preset(integ_preset), .start_fine(start_fine),
    .tune(tune), .fine_gear(fine_gear), .acquiring(acquiring)
  );

  assign word = freeze ? hold_word : tune;

  lfsr31 dither_source (
    .clk(ckv32), .rst_n(loop_rst_n), .bit_out(dither)
  );

  dsm3 modulator (
    .clk(ckv32), .rst_n(loop_rst_n), .fraction(word[6:0]), .dither(dither),
    .offset(offset)
  );

  assign units = $signed({2'b00, word[10:7]}) + 6'(offset);

  dwa shuffler (
    .clk(ckv32), .rst_n(loop_rst_n), .count(units[4:0]), .f_sel(f_sel_code)
  );

  // Presets during reset
  assign preset_ramp = (17'd1 << integ_preset[10:7]) - 17'd1;

  assign coarse = running ? coarse_code : coarse_preset;
  assign f_sel  = running ? f_sel_code  : preset_ramp[15:0];

endmodule

// The d_cosim wrapper leaves the word and the acquisition flag open
`ifdef VERILATOR
`verilator_config
lint_off -rule PINMISSING -file "*/txpll_cosim.sv" -match "*'word'*"
lint_off -rule PINMISSING -file "*/txpll_cosim.sv" -match "*'acquiring'*"
`verilog
`endif
