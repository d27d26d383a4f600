// Third-order delta-sigma modulator on the 7-bit fraction of the fine code.
// The loop filter is a chain of three delaying integrators whose feed-forward
// sum 2 I + 1.5 I^2 + 0.4 I^3 gives NTF(z) = (1 - z^-1)^3 / (1 - z^-1 + 0.5 z^-2 - 0.1 z^-3)
// exactly, because we scale every term by ten and work in whole fraction LSBs.
// The quantiser rounds to the nearest unit and its offset always lies in -2 to +3.

module dsm3 (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [6:0]        fraction,
  input  logic              dither,
  output logic signed [2:0] offset
);

  // The rounding error is at most 64 LSB, and the l1 norms of the integrators'
  // responses to it are 3.1, 2.1 and 2.7, so they stay within 200 LSB for any
  // input and ten bits leave a factor of 2.5
  logic signed [9:0]  stage1, stage2;

  // We keep 20 stage1 + 15 stage2 + 4 stage3 in a register of its own, which
  // stands in for the third integrator and stays within 6700
  logic signed [15:0] feedback;

  logic signed [15:0] scaled_fraction, settled_feedback, next_feedback;
  logic signed [15:0] threshold [5];
  logic signed [15:0] residue;
  logic [4:0]         above;

  // Quantiser input in units of 1/1280 is 10 (fraction + dither) + feedback.
  // We compare ten times the fraction with thresholds that already hold the
  // rest, and which come from registers alone.
  assign scaled_fraction = 16'(fraction) * 16'sd10;

  always_comb begin
    for (int k = 0; k < 5; k++) begin
      threshold[k] = 16'(-1920 + 1280 * k) - feedback - (dither ? 16'sd10 : 16'sd0);
      above[k] = (scaled_fraction >= threshold[k]);
    end
  end

  // Round to the nearest unit, ties upward. We count thresholds rather than
  // chain ifs so that an unknown state shows up as an unknown offset.
  assign offset = -3'sd2 + 3'(above[0]) + 3'(above[1]) + 3'(above[2])
                + 3'(above[3]) + 3'(above[4]);

  // Integrator chain. The feedback register steps by 15 stage1 + 4 stage2 +
  // 20 residue, with 20 residue split into its dither, fraction and offset parts.
  assign residue          = 16'(fraction) + 16'(dither) - 16'sd128 * 16'(offset);
  assign settled_feedback = feedback + 16'sd15 * 16'(stage1) + 16'sd4 * 16'(stage2)
                          + (dither ? 16'sd20 : 16'sd0);
  assign next_feedback    = settled_feedback + (scaled_fraction <<< 1)
                          - 16'sd2560 * 16'(offset);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage1   <= '0;
      stage2   <= '0;
      feedback <= '0;
    end else begin
      stage1   <= stage1 + 10'(residue);
      stage2   <= stage2 + stage1;
      feedback <= next_feedback;
    end
  end

endmodule
