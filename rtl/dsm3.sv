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
  logic signed [9:0]  stage1, stage2, stage3;
  logic signed [15:0] input_lsb, scaled_sum, residue;

  // Quantiser input in units of 1/1280
  assign input_lsb  = 16'(fraction) + 16'(dither);
  assign scaled_sum = 16'sd10 * input_lsb + 16'sd20 * 16'(stage1)
                    + 16'sd15 * 16'(stage2) + 16'sd4 * 16'(stage3);

  // Round to the nearest unit, ties upward. We count thresholds rather than
  // chain ifs so that an unknown state shows up as an unknown offset.
  assign offset = -3'sd2 + 3'(scaled_sum >= -16'sd1920) + 3'(scaled_sum >= -16'sd640)
                + 3'(scaled_sum >= 16'sd640) + 3'(scaled_sum >= 16'sd1920)
                + 3'(scaled_sum >= 16'sd3200);

  // Integrator chain
  assign residue = input_lsb - 16'sd128 * 16'(offset);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage1 <= '0;
      stage2 <= '0;
      stage3 <= '0;
    end else begin
      stage1 <= stage1 + 10'(residue);
      stage2 <= stage2 + stage1;
      stage3 <= stage3 + stage2;
    end
  end

endmodule
