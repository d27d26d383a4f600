// Data-weighted averaging over the sixteen fine units

module dwa (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  count,
  output logic [15:0] f_sel
);

  logic [3:0]  pointer;
  logic [15:0] selected;

  // Unit i is taken when it lies fewer than count places past the pointer.
  // Its distance comes from the pointer register alone, so only sixteen small
  // comparisons wait for count.
  always_comb begin
    for (int i = 0; i < 16; i++)
      selected[i] = ({1'b0, 4'(i) - pointer} < count);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pointer <= '0;
      f_sel   <= '0;
    end else begin
      pointer <= pointer + count[3:0];
      f_sel   <= selected;
    end
  end

endmodule
