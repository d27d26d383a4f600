// Coarse band search by redundant successive approximation on the cycle count.
// Seven sign decisions on windows of 8 to 64 reference cycles move the code from
// 256 by steps that shrink by less than half, so a decision spoiled by its
// window's quantisation is made good by the later ones. The last window of 256
// cycles is read as a signed error and rounded at four counts a coarse LSB,
// and a residual outside the fine bank's reach flags a failure.

module band_search (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [5:0] count,
  output logic [8:0] code,
  output logic       done,
  output logic       fail
);

  localparam logic [2:0] LAST = 3'd7;

  // The fine bank sits at code 8 during the search and the loop can hold mean
  // codes 4 to 11, so a DCO fast by e counts in 256 cycles (about e fine units)
  // is reachable for e from -4 to 3
  localparam logic signed [15:0] REACH_LOW  = -16'sd4;
  localparam logic signed [15:0] REACH_HIGH = 16'sd3;

  logic        busy, finishing, checking;
  logic [2:0]  decision;
  logic [8:0]  position;
  logic [1:0]  skip;
  logic [8:0]  window;
  logic [7:0]  step;

  logic signed [4:0]  excess;
  logic signed [13:0] sum, error, last_error;
  logic signed [13:0] correction;
  logic signed [15:0] target, moved, residual;
  logic [8:0]         landed;

  always_comb begin
    case (decision)
      3'd0, 3'd1, 3'd2, 3'd3: window = 9'd8;
      3'd4:                   window = 9'd16;
      3'd5:                   window = 9'd32;
      3'd6:                   window = 9'd64;
      default:                window = 9'd256;
    endcase
    case (decision)
      3'd0:    step = 8'd144;
      3'd1:    step = 8'd76;
      3'd2:    step = 8'd40;
      3'd3:    step = 8'd22;
      3'd4:    step = 8'd12;
      3'd5:    step = 8'd7;
      default: step = 8'd4;
    endcase
  end

  // Window error in counts, positive when the DCO is fast. A count of 16 to 47
  // less 32 is its own low five bits read as a signed number.
  assign excess = $signed(count[4:0]);
  assign error  = sum + {{9{excess[4]}}, excess};

  // Last window, rounded to whole LSBs one cycle after it closes and checked
  // against the fine bank's reach on the next
  assign correction = (last_error + 14'sd2) >>> 2;
  assign target     = $signed({7'd0, code}) + {{2{correction[13]}}, correction};

  always_comb begin
    if (target < 16'sd0)
      landed = 9'd0;
    else if (target > 16'sd511)
      landed = 9'd511;
    else
      landed = target[8:0];
  end

  assign residual = {{2{last_error[13]}}, last_error} - (moved <<< 2);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= 9'd256;
      busy       <= 1'b0;
      finishing  <= 1'b0;
      checking   <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      decision   <= '0;
      position   <= '0;
      skip       <= '0;
      sum        <= '0;
      last_error <= '0;
      moved      <= '0;
    end else begin
      done      <= 1'b0;
      finishing <= 1'b0;
      checking  <= 1'b0;
      if (start) begin
        code     <= 9'd256;
        busy     <= 1'b1;
        fail     <= 1'b0;
        decision <= '0;
        position <= '0;
        skip     <= 2'd2;
        sum      <= '0;
      end else if (finishing) begin
        code     <= landed;
        moved    <= $signed({7'd0, landed}) - $signed({7'd0, code});
        checking <= 1'b1;
      end else if (checking) begin
        busy <= 1'b0;
        done <= 1'b1;
        fail <= (residual < REACH_LOW) || (residual > REACH_HIGH);
      end else if (busy) begin
        if (skip != 2'd0) begin
          skip <= skip - 1'b1;
        end else if (position != window - 9'd1) begin
          position <= position + 1'b1;
          sum      <= error;
        end else begin
          position <= '0;
          sum      <= '0;

          // The first two counts after a move still belong to the old code
          skip <= 2'd2;
          if (decision != LAST) begin
            decision <= decision + 1'b1;
            if (error > 14'sd0)
              code <= (code > 9'd511 - 9'(step)) ? 9'd511 : code + 9'(step);
            else
              code <= (code < 9'(step)) ? 9'd0 : code - 9'(step);
          end else begin
            last_error <= error;
            finishing  <= 1'b1;
          end
        end
      end
    end
  end

endmodule
