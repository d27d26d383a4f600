// Coarse band search by redundant successive approximation on the cycle count.
// Six sign decisions on windows of 8 to 32 reference cycles move the code from
// 256 by steps that shrink by less than half, so a decision spoiled by its
// window's quantisation is made good by the later ones. A window of 64 cycles
// then reads the error in counts and moves the code at the nominal four counts
// a coarse LSB (256-cycle terms). A last window of 256 cycles reads the error
// again, and the drop that the move made gives the corner's own counts per LSB,
// by which the last error is rounded to whole LSBs. A residual outside the fine
// bank's reach flags a failure. The rate is also divided out to counts per LSB
// for band confirmation, which reads it in fine units.

module band_search (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [5:0] count,
  output logic [8:0] code,
  output logic       done,
  output logic       fail,
  output logic [7:0] lsb_rate
);

  localparam logic [2:0] FIRST_READ = 3'd6;
  localparam logic [2:0] LAST       = 3'd7;

  // The fine bank sits at code 8 during the search and the loop can hold mean
  // codes 4 to 11, so a DCO fast by e counts in 256 cycles (about e fine units)
  // is reachable for e from -4 to 3
  localparam logic signed [15:0] REACH_LOW  = -16'sd4;
  localparam logic signed [15:0] REACH_HIGH = 16'sd3;

  logic        busy, scaling, rounding, finishing;
  logic [2:0]  decision;
  logic [8:0]  position;
  logic [1:0]  skip;
  logic [8:0]  window;
  logic [7:0]  step;

  logic signed [4:0]  excess;
  logic signed [13:0] sum, error, first_error, last_error;
  logic signed [15:0] first_target, first_moved;
  logic [8:0]         first_landed;
  logic signed [15:0] span;

  logic signed [15:0] raw_drop, drop;
  logic               plausible;
  logic signed [5:0]  lsb_span;
  logic signed [8:0]  lsb_drop;
  logic signed [19:0] product, magnitude;
  logic [2:0]         steps;
  logic signed [3:0]  nearest, correction;
  logic signed [15:0] target;
  logic signed [4:0]  moved;
  logic signed [20:0] residual;
  logic [8:0]         landed;

  logic [3:0]         divide_steps;
  logic [11:0]        division;
  logic [5:0]         remainder, trial;
  logic [4:0]         divisor;
  logic               fits, measured;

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
      default: step = 8'd7;
    endcase
  end

  // Window error in counts, positive when the DCO is fast. A count of 16 to 47
  // less 32 is its own low five bits read as a signed number.
  assign excess = $signed(count[4:0]);
  assign error  = sum + {{9{excess[4]}}, excess};

  // First read: one count of a 64-cycle window is one LSB at the nominal rate
  assign first_target = $signed({7'd0, code}) + {{2{error[13]}}, error};
  assign first_landed = (first_target < 16'sd0) ? 9'd0 : (first_target > 16'sd511) ? 9'd511 : first_target[8:0];

  // The first move and the drop in error that it made give the counts per LSB
  // as drop / span, in 256-cycle counts. A move of none, or a rate outside 2 to
  // 8 counts, falls back to the nominal 4 (span 1, drop 4).
  assign span      = first_moved[15] ? -first_moved : first_moved;
  assign raw_drop  = ({{2{first_error[13]}}, first_error} <<< 2) - {{2{last_error[13]}}, last_error};
  assign drop      = first_moved[15] ? -raw_drop : raw_drop;
  assign plausible = (span != 16'sd0) && (span < 16'sd32) && (drop >= (span <<< 1)) && (drop <= (span <<< 3));

  // Last read, rounded to the nearest whole LSB: last_error span / drop
  assign magnitude = product[19] ? -product : product;

  always_comb begin
    steps = '0;
    for (int half = 1; half < 15; half += 2)
      if ((magnitude <<< 1) >= 20'(half) * 20'(lsb_drop))
        steps = steps + 3'd1;
    nearest = product[19] ? -$signed({1'b0, steps}) : $signed({1'b0, steps});
  end

  assign target = $signed({7'd0, code}) + {{12{correction[3]}}, correction};

  always_comb begin
    if (target < 16'sd0)
      landed = 9'd0;
    else if (target > 16'sd511)
      landed = 9'd511;
    else
      landed = target[8:0];
  end

  // Residual in 256-cycle counts, times the span: last_error span - moved drop
  assign moved    = 5'($signed({7'd0, landed}) - $signed({7'd0, code}));
  assign residual = 21'(product) - 21'(moved * lsb_drop);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      code        <= 9'd256;
      busy        <= 1'b0;
      scaling     <= 1'b0;
      rounding    <= 1'b0;
      finishing   <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
      decision    <= '0;
      position    <= '0;
      skip        <= '0;
      sum         <= '0;
      first_error <= '0;
      first_moved <= '0;
      last_error  <= '0;
      lsb_span    <= '0;
      lsb_drop    <= '0;
      product     <= '0;
      correction  <= '0;
    end else begin
      done      <= 1'b0;
      scaling   <= 1'b0;
      rounding  <= 1'b0;
      finishing <= 1'b0;
      if (start) begin
        code     <= 9'd256;
        busy     <= 1'b1;
        fail     <= 1'b0;
        decision <= '0;
        position <= '0;
        skip     <= 2'd2;
        sum      <= '0;
      end else if (scaling) begin
        lsb_span <= plausible ? span[5:0] : 6'sd1;
        lsb_drop <= plausible ? drop[8:0] : 9'sd4;
        product  <= plausible ? 20'(last_error) * 20'(span[5:0]) : 20'(last_error);
        rounding <= 1'b1;
      end else if (rounding) begin
        correction <= nearest;
        finishing  <= 1'b1;
      end else if (finishing) begin
        code <= landed;
        busy <= 1'b0;
        done <= 1'b1;
        fail <= (residual < 21'(REACH_LOW) * 21'(lsb_span)) || (residual > 21'(REACH_HIGH) * 21'(lsb_span));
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
          if (decision < FIRST_READ) begin
            decision <= decision + 1'b1;
            if (error > 14'sd0)
              code <= (code > 9'd511 - 9'(step)) ? 9'd511 : code + 9'(step);
            else
              code <= (code < 9'(step)) ? 9'd0 : code - 9'(step);
          end else if (decision == FIRST_READ) begin
            decision    <= LAST;
            first_error <= error;
            code        <= first_landed;
            first_moved <= $signed({7'd0, first_landed}) - $signed({7'd0, code});
          end else begin
            last_error <= error;
            scaling    <= 1'b1;
          end
        end
      end
    end
  end

  // Counts per LSB in 4.4 format, drop / span by restoring division. The 12
  // steps end ten cycles after done, long before the first window of band
  // confirmation, so done does not wait for them and the search stays within
  // its 420 cycles. The drop is within five counts of its truth, so a move of
  // one or two LSBs measures the rate no better than the nominal four that it
  // then gives.
  assign measured = plausible && (span >= 16'sd3);
  assign trial    = {remainder[4:0], division[11]};
  assign fits     = (trial >= {1'b0, divisor});

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      divide_steps <= '0;
      division     <= '0;
      remainder    <= '0;
      divisor      <= 5'd1;
      lsb_rate     <= 8'd64;
    end else if (scaling) begin
      divide_steps <= 4'd12;
      division     <= measured ? {drop[7:0], 4'd0} : {8'd4, 4'd0};
      divisor      <= measured ? span[4:0] : 5'd1;
      remainder    <= '0;
    end else if (divide_steps != '0) begin
      divide_steps <= divide_steps - 1'b1;
      division     <= {division[10:0], fits};
      remainder    <= fits ? trial - {1'b0, divisor} : trial;
      if (divide_steps == 4'd1)
        lsb_rate <= {division[6:0], fits};
    end
  end

endmodule
