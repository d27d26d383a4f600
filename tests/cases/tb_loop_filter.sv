// PI filter driven from stimulus.hex (early per cycle), preset from a plusarg
`timescale 1ns / 1ps

module tb_loop_filter #(
  parameter int KP_ACQ      = 32768,
  parameter int KI_ACQ      = 256,
  parameter int KP_MID      = 2048,
  parameter int KI_MID      = 128,
  parameter int KP_FINE     = 864,
  parameter int KI_FINE     = 8,
  parameter int GEAR_RUN    = 3
);

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        early = 1'b0;
  logic [10:0] preset = '0;
  logic        start_fine = 1'b0;
  logic [10:0] tune;
  logic        fine_gear, acquiring;
  logic        stimulus [0:1048575];
  int          cycles, out, n, preset_value;

  loop_filter #(
    .KP_ACQ(KP_ACQ), .KI_ACQ(KI_ACQ), .KP_MID(KP_MID), .KI_MID(KI_MID), .KP_FINE(KP_FINE), .KI_FINE(KI_FINE),
    .GEAR_RUN(GEAR_RUN)
  ) dut (
    .clk(clk), .rst_n(rst_n), .early(early), .shift_enable(1'b1),
    .shift_load(1'b0), .shift_word(11'd0), .preset(preset), .start_fine(start_fine), .tune(tune),
    .fine_gear(fine_gear), .acquiring(acquiring)
  );

  always #5 clk = ~clk;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "cycles not given");
    if (!$value$plusargs("preset=%d", preset_value)) $fatal(1, "preset not given");
    preset = 11'(preset_value);
    if ($test$plusargs("start_fine")) start_fine = 1'b1;
    $readmemh("stimulus.hex", stimulus);
    out = $fopen("response.txt", "w");

    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;

    // Each line holds the word computed from this cycle's early, the gear (0 to 2)
    // and the acquisition flag
    for (n = 0; n < cycles; n++) begin
      #1 early = stimulus[n];
      #3 $fdisplay(out, "%0d %0d %0d", tune, dut.gear_now, acquiring);
      @(posedge clk);
    end

    $fclose(out);
    $finish;
  end

endmodule
