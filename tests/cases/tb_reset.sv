// Restart with runt pulses and random inputs, then count unknown output bits
`timescale 1ns / 1ps

module tb_reset;

  logic        ref_clk = 1'b0;
  logic        ckv32 = 1'b0;
  logic        rst_n;
  logic        early;
  logic [4:0]  snap;
  logic [2:0]  bus_addr;
  logic        bus_write;
  logic [15:0] bus_wdata;
  logic        bias_en, dco_en, arm, lock;
  logic [8:0]  coarse;
  logic [15:0] f_sel;
  logic [15:0] bus_rdata;
  logic [43:0] outputs;
  int          seed, cycles, unknowns, checked, i;

  txpll_top dut (
    .ref_clk(ref_clk), .ckv32(ckv32), .rst_n(rst_n), .early(early), .snap(snap),
    .bias_en(bias_en), .dco_en(dco_en), .arm(arm), .coarse(coarse), .f_sel(f_sel), .lock(lock),
    .bus_addr(bus_addr), .bus_write(bus_write), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata)
  );

  // REF at 100 MHz and ckv32 at 117 MHz, the fastest, with no fixed phase
  always #5 ref_clk = ~ref_clk;
  always #4.25 ckv32 = ~ckv32;

  assign outputs = {bias_en, dco_en, arm, lock, coarse, f_sel, bus_rdata};

  always @(posedge ckv32) #0.2 early = $random(seed);
  always @(posedge ref_clk) #1.5 snap = $random(seed);

  task automatic count_unknowns;
    for (i = 0; i < 44; i++)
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
    @(negedge ref_clk);
    #1.3 rst_n = 1'b1;
  endtask

  // Enable in preset mode once the reset synchroniser has let go, so that the
  // loop is released within the run, then read registers at random
  task automatic run_checked(input int count);
    repeat (3) @(negedge ref_clk);
    bus_addr  = 3'd0;
    bus_wdata = 16'h0003;
    bus_write = 1'b1;
    @(negedge ref_clk);
    bus_write = 1'b0;
    repeat (count) begin
      @(posedge ref_clk);
      #3 count_unknowns();
      @(negedge ref_clk);
      bus_addr = $random(seed);
    end
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "seed not given");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "cycles not given");
    unknowns  = 0;
    checked   = 0;
    bus_write = 1'b0;
    bus_addr  = 3'd0;
    bus_wdata = 16'h0000;

    // Power up with every flop unknown, then reset
    #2;
    restart();
    run_checked(cycles);

    // Restart while running
    fork
      restart();
      repeat (3) begin
        @(posedge ref_clk);
        #3 count_unknowns();
      end
    join
    run_checked(cycles);

    $display("unknown_bits %0d cycles %0d", unknowns, checked);
    $finish;
  end

endmodule
