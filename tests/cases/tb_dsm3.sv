// Modulator driven from stimulus.hex ({dither, fraction} per cycle)
`timescale 1ns / 1ps

module tb_dsm3;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic [6:0]        fraction = '0;
  logic              dither = 1'b0;
  logic signed [2:0] offset;
  logic [7:0]        stimulus [0:1048575];
  int                cycles, out, n;

  dsm3 dut (.clk(clk), .rst_n(rst_n), .fraction(fraction), .dither(dither), .offset(offset));

  always #5 clk = ~clk;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "cycles not given");
    $readmemh("stimulus.hex", stimulus);
    out = $fopen("response.txt", "w");

    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;

    for (n = 0; n < cycles; n++) begin
      @(posedge clk);
      #1 {dither, fraction} = stimulus[n];
      #3 $fdisplay(out, "%0d", offset);
    end

    $fclose(out);
    $finish;
  end

endmodule
