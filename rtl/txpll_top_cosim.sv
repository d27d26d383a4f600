// Wrapper of txpll_top for ngspice's d_cosim, used by the transistor run of
// the whole logic (make loop_top). Each code line and arm drives its analog
// input through one kit inverter on the bench, so they leave inverted; the
// other outputs are read back through bridges. d_cosim's Verilator shim shifts
// a 32-bit int by the bit index, so no port may be wider than 32 bits; the
// outputs are two ports, which d_cosim lists in this order, each from its MSB.

module txpll_top_cosim (
  input  logic [28:0] in_bits,
  output logic [24:0] code_bits,
  output logic [19:0] status_bits
);

  logic [8:0]  coarse;
  logic [15:0] f_sel;
  logic        arm, lock, bias_en, dco_en;
  logic [15:0] bus_rdata;

  txpll_top logic_top (
    .ref_clk(in_bits[0]),
    .ckv32(in_bits[1]),
    .rst_n(in_bits[2]),
    .early(in_bits[3]),
    .snap(in_bits[8:4]),
    .bias_en(bias_en),
    .dco_en(dco_en),
    .arm(arm),
    .coarse(coarse),
    .f_sel(f_sel),
    .lock(lock),
    .bus_addr(in_bits[11:9]),
    .bus_write(in_bits[12]),
    .bus_wdata(in_bits[28:13]),
    .bus_rdata(bus_rdata)
  );

  assign code_bits   = {~coarse, ~f_sel};
  assign status_bits = {~arm, lock, bias_en, dco_en, bus_rdata};

endmodule
