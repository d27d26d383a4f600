// Dither source state and output bit per cycle
`timescale 1ns / 1ps

module tb_lfsr31;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bit_out;
  int   cycles, out, n;

  lfsr31 dut (.clk(clk), .rst_n(rst_n), .bit_out(bit_out));

  always #5 clk = ~clk;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "cycles not given");
    out = $fopen("response.txt", "w");

    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;

    for (n = 0; n < cycles; n++) begin
      #3 $fdisplay(out, "%b %b", dut.state, bit_out);
      @(posedge clk);
      #1;
    end

    $fclose(out);
    $finish;
  end

endmodule
