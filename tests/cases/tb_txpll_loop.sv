// Loop top driven from stimulus.hex (early per cycle), presets from plusargs
`timescale 1ns / 1ps

module tb_txpll_loop;

  logic        ckv32 = 1'b0;
  logic        rst_n = 1'b0;
  logic        early = 1'b0;
  logic [8:0]  coarse_preset;
  logic [10:0] integ_preset;
  logic [8:0]  coarse;
  logic [15:0] f_sel;
  logic        stimulus [0:1048575];
  int          cycles, out, n, coarse_value, integ_value;

  txpll_loop dut (
    .ckv32(ckv32), .rst_n(rst_n), .early(early), .coarse_preset(coarse_preset),
    .integ_preset(integ_preset), .coarse(coarse), .f_sel(f_sel)
  );

  always #5 ckv32 = ~ckv32;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "cycles not given");
    if (!$value$plusargs("coarse=%d", coarse_value)) $fatal(1, "coarse not given");
    if (!$value$plusargs("integ=%d", integ_value)) $fatal(1, "integ not given");
    coarse_preset = 9'(coarse_value);
    integ_preset  = 11'(integ_value);
    $readmemh("stimulus.hex", stimulus);
    out = $fopen("response.txt", "w");

    // Release between edges, as a pin would
    repeat (3) @(posedge ckv32);
    #3 rst_n = 1'b1;

    // Early changes just after each edge, like the phase detector's flop
    for (n = 0; n < cycles; n++) begin
      @(posedge ckv32);
      #0.2 early = stimulus[n];
      #3 $fdisplay(out, "%b %0d %0d %b", dut.loop_rst_n, early, coarse, f_sel);
    end

    $fclose(out);
    $finish;
  end

endmodule
