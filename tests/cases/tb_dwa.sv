// Unit selection driven from stimulus.hex (one count per cycle)
`timescale 1ns / 1ps

module tb_dwa;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  count = '0;
  logic [15:0] f_sel;
  logic [4:0]  stimulus [0:1048575];
  int          cycles, out, n;

  dwa dut (.clk(clk), .rst_n(rst_n), .count(count), .f_sel(f_sel));

  always #5 clk = ~clk;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "cycles not given");
    $readmemh("stimulus.hex", stimulus);
    out = $fopen("response.txt", "w");

    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;

    // Each line holds the selection registered from the previous line's count
    for (n = 0; n <= cycles; n++) begin
      @(posedge clk);
      #1 count = (n < cycles) ? stimulus[n] : 5'd0;
      #3 $fdisplay(out, "%b", f_sel);
    end

    $fclose(out);
    $finish;
  end

endmodule
