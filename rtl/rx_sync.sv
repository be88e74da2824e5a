// Synchroniser and deglitch filter for the comparator output rx.
module rx_sync #(
  parameter int unsigned HOLD = 3  // clocks a new level must last before it is passed on
) (
  input  logic clk,
  input  logic rst_n,
  input  logic rx,
  output logic rx_clean
);

  localparam int unsigned WIDTH = $clog2(HOLD);

  logic             meta;
  logic             rx_sync;
  logic [WIDTH-1:0] count;

  // SYNCHRONISER
  // Both flops reset high, the level with the carrier up, so that a release
  // of reset under CW gives no edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta    <= 1'b1;
      rx_sync <= 1'b1;
    end else begin
      meta    <= rx;
      rx_sync <= meta;
    end
  end

  // DEGLITCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rx_clean <= 1'b1;
      count    <= '0;
    end else if (rx_sync == rx_clean) begin
      count <= '0;
    end else if (count == WIDTH'(HOLD - 1)) begin
      rx_clean <= rx_sync;
      count    <= '0;
    end else begin
      count <= count + 1'b1;
    end
  end

endmodule
