// Gear-shifted proportional-integral filter of the bang-bang loop.
// Each cycle the integrator steps by KI against the sign of early and the
// tuning word is the new integrator value plus or minus KP. The acquisition
// gains apply for GEAR_CYCLES cycles after reset release, the fine gains after.
// The integrator starts from the preset on the first cycle after release.

module loop_filter #(
  parameter int KP_ACQ      = 16384,
  parameter int KI_ACQ      = 1024,
  parameter int KP_FINE     = 2048,
  parameter int KI_FINE     = 32,
  parameter int GEAR_CYCLES = 48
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
  logic [GEAR_BITS-1:0] cycles;

  logic signed [23:0] start, kp, ki, stepped, next_integrator, proportional, word;

  function automatic logic signed [23:0] clamp(input logic signed [23:0] value);
    if (value < 24'(LOW_LIMIT))
      return 24'(LOW_LIMIT);
    else if (value > 24'(HIGH_LIMIT))
      return 24'(HIGH_LIMIT);
    else
      return value;
  endfunction

  // Gain of the present gear
  assign fine_gear = (cycles == GEAR_BITS'(GEAR_CYCLES));
  assign kp = fine_gear ? 24'(KP_FINE) : 24'(KP_ACQ);
  assign ki = fine_gear ? 24'(KI_FINE) : 24'(KI_ACQ);

  // Early means the DCO is slow, so the word falls
  assign start           = loaded ? 24'(integrator) : 24'({preset, EXTRA_BITS'(0)});
  assign stepped         = early ? start - ki : start + ki;
  assign next_integrator = clamp(stepped);
  assign proportional    = early ? next_integrator - kp : next_integrator + kp;
  assign word            = clamp(proportional);
  assign tune            = word[16:EXTRA_BITS];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator <= '0;
      loaded     <= 1'b0;
      cycles     <= '0;
    end else begin
      integrator <= next_integrator[16:0];
      loaded     <= 1'b1;
      if (!fine_gear)
        cycles <= cycles + 1'b1;
    end
  end

endmodule
