// Single-vector wrapper of txpll_loop for ngspice's d_cosim

module txpll_cosim (
  input  logic [23:0] in_bits,
  output logic [25:0] out_bits
);

  logic [8:0]  coarse;
  logic [15:0] f_sel;
  logic        fine_gear;

  txpll_loop loop (
    .ckv32(in_bits[0]),
    .rst_n(in_bits[1]),
    .early(in_bits[2]),
    .coarse_preset(in_bits[11:3]),
    .integ_preset(in_bits[22:12]),
    .start_fine(in_bits[23]),
    .coarse(coarse),
    .f_sel(f_sel),
    .fine_gear(fine_gear)
  );

  // Each code bit drives its bank input through one inverter on the bench.
  // The gear goes to a probe node only.
  assign out_bits = {fine_gear, ~coarse, ~f_sel};

endmodule
