// Dither source of the fine-code modulator

module lfsr31 #(
  parameter logic [4:0] SEED = 5'b00001
) (
  input  logic clk,
  input  logic rst_n,
  output logic bit_out
);

  // Maximal length for x^5 + x^3 + 1, so the all-zero state is never reached
  // from a non-zero seed
  logic [4:0] state;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      state <= SEED;
    else
      state <= {state[3:0], state[4] ^ state[2]};
  end

  assign bit_out = state[0];

endmodule
