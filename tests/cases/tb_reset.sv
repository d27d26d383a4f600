// Restart with runt pulses and random inputs, then count unknown output bits
`timescale 1ns / 1ps

module tb_reset;

  logic        ckv32 = 1'b0;
  logic        rst_n;
  logic        early;
  logic [8:0]  coarse_preset;
  logic [10:0] integ_preset;
  logic [8:0]  coarse;
  logic [15:0] f_sel;
  logic [24:0] outputs;
  int          seed, cycles, unknowns, checked, n, i;

  txpll_loop dut (
    .ckv32(ckv32), .rst_n(rst_n), .early(early), .coarse_preset(coarse_preset),
    .integ_preset(integ_preset), .coarse(coarse), .f_sel(f_sel)
  );

  // 117 MHz, the fastest ckv32
  always #4.25 ckv32 = ~ckv32;

  assign outputs = {coarse, f_sel};

  task automatic randomize_inputs;
    early         = $random(seed);
    coarse_preset = $random(seed);
    integ_preset  = $random(seed);
  endtask

  task automatic count_unknowns;
    for (i = 0; i < 25; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknowns++;
    checked++;
  endtask

  task automatic restart;
    rst_n = 1'b0;
    #(3 + ($random(seed) & 7));

    // Runt pulses shorter than a cycle
    repeat (3) begin
      rst_n = 1'b1;
      #0.4 rst_n = 1'b0;
      #(1 + ($random(seed) & 3));
    end
    @(negedge ckv32);
    #1.3 rst_n = 1'b1;
  endtask

  task automatic run_checked(input int count);
    repeat (count) begin
      @(posedge ckv32);
      #0.2 randomize_inputs();
      #3 count_unknowns();
    end
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "seed not given");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "cycles not given");
    unknowns = 0;
    checked = 0;

    // Power up with every flop unknown, then reset
    #2 randomize_inputs();
    restart();
    run_checked(cycles);

    // Restart while running
    fork
      restart();
      run_checked(4);
    join
    run_checked(cycles);

    $display("unknown_bits %0d cycles %0d", unknowns, checked);
    $finish;
  end

endmodule
