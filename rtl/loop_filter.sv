// Gear-shifted proportional-integral filter of the bang-bang loop.
// Each cycle the integrator steps by KI against the sign of early, and the
// tuning word is the new integrator value plus or minus KP, both clamped.
// The acquisition gains apply for GEAR_CYCLES cycles after reset release and
// the fine gains after. The integrator starts from the preset.

module loop_filter #(
  // Gains in integrator LSBs, 8192 to a fine unit
  parameter int KP_ACQ      = 16384,
  parameter int KI_ACQ      = 256,
  parameter int KP_FINE     = 2048,
  parameter int KI_FINE     = 128,
  parameter int GEAR_CYCLES = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic [10:0] preset,
  output logic [10:0] tune,
  output logic        fine_gear
);

  // Integrator in 4.13 format, six bits below the 4.7 tuning word
  localparam int EXTRA_BITS = 6;

  // We keep the integrator and the tuning word within 2 to 14 units. The
  // modulator's offset is within -2 to +3 units, so the count stays in 0 to 16.
  localparam int LOW_LIMIT  = 2 << (7 + EXTRA_BITS);
  localparam int HIGH_LIMIT = (14 << (7 + EXTRA_BITS)) - 1;

  localparam int GEAR_BITS = $clog2(GEAR_CYCLES + 2);

  logic [16:0]          integrator;
  logic                 loaded;
  logic                 fine_gear_next;
  logic [GEAR_BITS-1:0] cycles;
  logic [10:0]          word_up_ahead, word_down_ahead;

  logic signed [19:0] start, ki, kp, kpi, kp_next, kpi_next, preset_start;
  logic signed [19:0] integrator_up, integrator_down, next_integrator;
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

  // Gear of this cycle and of the next
  assign fine_gear_next = fine_gear || (cycles == GEAR_BITS'(GEAR_CYCLES - 1));
  assign ki       = fine_gear ? 20'(KI_FINE) : 20'(KI_ACQ);
  assign kp       = fine_gear ? 20'(KP_FINE) : 20'(KP_ACQ);
  assign kpi      = fine_gear ? 20'(KP_FINE + KI_FINE) : 20'(KP_ACQ + KI_ACQ);
  assign kp_next  = fine_gear_next ? 20'(KP_FINE) : 20'(KP_ACQ);
  assign kpi_next = fine_gear_next ? 20'(KP_FINE + KI_FINE) : 20'(KP_ACQ + KI_ACQ);

  // Integrator, which falls when early says the DCO is slow
  assign preset_start    = 20'({preset, EXTRA_BITS'(0)});
  assign start           = loaded ? 20'(integrator) : preset_start;
  assign integrator_up   = step_within(start, ki, 20'(LOW_LIMIT), 20'(HIGH_LIMIT));
  assign integrator_down = step_within(start, -ki, 20'(LOW_LIMIT), 20'(HIGH_LIMIT));
  assign next_integrator = early ? integrator_down : integrator_up;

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
      cycles          <= '0;
      fine_gear       <= (GEAR_CYCLES == 0);
    end else begin
      integrator      <= next_integrator[16:0];
      word_up_ahead   <= ahead_up[16:EXTRA_BITS];
      word_down_ahead <= ahead_down[16:EXTRA_BITS];
      loaded          <= 1'b1;
      fine_gear       <= fine_gear_next;
      if (!fine_gear)
        cycles <= cycles + 1'b1;
    end
  end

endmodule
