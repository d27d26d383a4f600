// Watches a toggle from the other clock domain and flags it dead after a quiet spell

module activity_monitor #(
  parameter int TIMEOUT = 16
) (
  input  logic clk,
  input  logic rst_n,
  input  logic toggle,
  output logic dead
);

  localparam int WIDTH = $clog2(TIMEOUT + 1);

  logic             toggle_sync, toggle_seen;
  logic [WIDTH-1:0] quiet;

  sync2 toggle_sync_stage (.clk(clk), .rst_n(rst_n), .d(toggle), .q(toggle_sync));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      quiet       <= '0;
    end else begin
      toggle_seen <= toggle_sync;
      if (toggle_sync != toggle_seen)
        quiet <= '0;
      else if (quiet != WIDTH'(TIMEOUT))
        quiet <= quiet + 1'b1;
    end
  end

  assign dead = (quiet == WIDTH'(TIMEOUT));

endmodule
