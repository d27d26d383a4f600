// Register block on ref_clk: controls, presets and status

module txpll_regs (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [2:0]  bus_addr,
  input  logic        bus_write,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,

  output logic        enable,
  output logic        preset_mode,
  output logic [8:0]  coarse_setting,
  output logic [10:0] integ_setting,

  input  logic        lock,
  input  logic        cal_fail,
  input  logic        clock_dead,
  input  logic        holdover,
  input  logic [3:0]  state,
  input  logic [1:0]  moves,
  input  logic [2:0]  searches,
  input  logic [8:0]  coarse,
  input  logic [10:0] mean_code,
  input  logic [11:0] block_sum,
  input  logic [9:0]  search_cycles
);

  localparam logic [2:0] CONTROL       = 3'd0;
  localparam logic [2:0] COARSE_PRESET = 3'd1;
  localparam logic [2:0] INTEG_PRESET  = 3'd2;
  localparam logic [2:0] STATUS        = 3'd3;
  localparam logic [2:0] COARSE_CODE   = 3'd4;
  localparam logic [2:0] MEAN_CODE     = 3'd5;
  localparam logic [2:0] SUMMED_COUNT  = 3'd6;
  localparam logic [2:0] SEARCH_TIME   = 3'd7;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b0;
      preset_mode    <= 1'b0;
      coarse_setting <= 9'd256;
      integ_setting  <= 11'd960;
    end else if (bus_write) begin
      case (bus_addr)
        CONTROL: begin
          enable      <= bus_wdata[0];
          preset_mode <= bus_wdata[1];
        end
        COARSE_PRESET: coarse_setting <= bus_wdata[8:0];
        INTEG_PRESET:  integ_setting  <= bus_wdata[10:0];
        default: ;
      endcase
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      bus_rdata <= '0;
    end else begin
      case (bus_addr)
        CONTROL:       bus_rdata <= {14'd0, preset_mode, enable};
        COARSE_PRESET: bus_rdata <= {7'd0, coarse_setting};
        INTEG_PRESET:  bus_rdata <= {5'd0, integ_setting};
        STATUS:        bus_rdata <= {3'd0, searches, moves, state, holdover, clock_dead, cal_fail, lock};
        COARSE_CODE:   bus_rdata <= {7'd0, coarse};
        MEAN_CODE:     bus_rdata <= {5'd0, mean_code};
        SUMMED_COUNT:  bus_rdata <= {4'd0, block_sum};
        SEARCH_TIME:   bus_rdata <= {6'd0, search_cycles};
        default:       bus_rdata <= '0;
      endcase
    end
  end

endmodule
