// Data-weighted averaging over the sixteen fine units

module dwa (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  count,
  output logic [15:0] f_sel
);

  logic [3:0]  pointer;
  logic [16:0] ramp;
  logic [15:0] thermometer;
  logic [31:0] rotated;

  // Thermometer of count units, sixteen included
  assign ramp        = (17'd1 << count) - 17'd1;
  assign thermometer = ramp[15:0];

  // Rotate to start at the pointer
  assign rotated = {16'd0, thermometer} << pointer;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pointer <= '0;
      f_sel   <= '0;
    end else begin
      pointer <= pointer + count[3:0];
      f_sel   <= rotated[15:0] | rotated[31:16];
    end
  end

endmodule
