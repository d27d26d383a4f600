// Band search around a DCO whose 256-cycle count moves by a set rate per coarse LSB
`timescale 1ns / 1ps

module tb_band_search;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [5:0] count = 6'd32;
  logic [8:0] code;
  logic       done, fail;
  logic [7:0] lsb_rate;
  real        rate, target, phase, last_phase;
  int         out, rate_milli, target_milli, phase_milli;

  band_search dut (
    .ref_clk(clk), .rst_n(rst_n), .start(start), .count(count),
    .code(code), .done(done), .fail(fail), .lsb_rate(lsb_rate)
  );

  always #5 clk = ~clk;

  // DCO cycles in each REF cycle: fast by rate / 256 for each LSB below the target
  always @(posedge clk) begin
    last_phase = phase;
    phase      = phase + 32.0 + (target - code) * rate / 256.0;
    count     <= 6'($rtoi($floor(phase)) - $rtoi($floor(last_phase)));
  end

  initial begin
    if (!$value$plusargs("rate=%d", rate_milli)) $fatal(1, "rate not given");
    if (!$value$plusargs("target=%d", target_milli)) $fatal(1, "target not given");
    if (!$value$plusargs("phase=%d", phase_milli)) $fatal(1, "phase not given");
    rate   = rate_milli / 1000.0;
    target = target_milli / 1000.0;
    phase  = phase_milli / 1000.0;
    out = $fopen("response.txt", "w");

    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    @(posedge clk);
    #1 start = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;

    // Code, counts per LSB (4.4), the span of the move that measured it and the failure flag
    wait (done);
    repeat (14) @(posedge clk);
    $fdisplay(out, "%0d %0d %0d %0d", code, lsb_rate, dut.lsb_span, fail);
    $fclose(out);
    $finish;
  end

endmodule
