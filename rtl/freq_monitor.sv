// DCO cycles per reference cycle from the snapshot word, and their sum over
// blocks of 64 reference cycles. A cycle counts 32 + wrap(s[n] - s[n-1]), which
// holds while the DCO is within half of 32 times REF. The word of a REF edge is
// registered on the next edge, so the count here is that of the cycle two REF
// edges back, and a cleared block skips the two counts still in the pipeline.

module freq_monitor (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [4:0]  snap,
  input  logic        clear,
  output logic [5:0]  count,
  output logic        block_done,
  output logic        block_ok,
  output logic [11:0] block_sum
);

  localparam logic [11:0] TARGET = 12'd2048;

  logic [4:0]         word, previous, step;
  logic [5:0]         position;
  logic [1:0]         skip;
  logic signed [11:0] excess, total;

  // Count of one cycle, and its excess over 32, which is the wrapped step
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      word     <= '0;
      previous <= '0;
    end else begin
      word     <= snap;
      previous <= word;
    end
  end

  assign step  = word - previous;
  assign count = 6'd32 + {step[4], step};

  // Block sum, kept as the excess over 2048
  assign total = excess + {{7{step[4]}}, step};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      position   <= '0;
      skip       <= 2'd2;
      excess     <= '0;
      block_done <= 1'b0;
      block_ok   <= 1'b0;
      block_sum  <= '0;
    end else begin
      block_done <= 1'b0;
      if (clear) begin
        position <= '0;
        skip     <= 2'd2;
        excess   <= '0;
      end else if (skip != 2'd0) begin
        skip <= skip - 1'b1;
      end else if (position == 6'd63) begin
        position   <= '0;
        excess     <= '0;
        block_done <= 1'b1;
        block_sum  <= TARGET + total;
        block_ok   <= (total >= -12'sd2) && (total <= 12'sd2);
      end else begin
        position <= position + 1'b1;
        excess   <= total;
      end
    end
  end

endmodule
