// FM0 encoder for the backscatter reply, one half-symbol every two clocks.
module fm0_encoder (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [7:0] data,   // MSB first
  input  logic [2:0] bits,   // 0 sends all 8
  output logic       tx
);

  logic       active;
  logic       tick;          // second clock of a half-symbol
  logic       second_half;
  logic       bit_now;
  logic [7:0] shift;
  logic [3:0] remaining;     // symbols still to start, the dummy data-1 included

  // The first symbol boundary is the edge after the one that samples start
  // high, so tx rises exactly one clock after start is seen.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active      <= 1'b0;
      tick        <= 1'b0;
      second_half <= 1'b0;
      bit_now     <= 1'b0;
      shift       <= 8'd0;
      remaining   <= 4'd0;
      tx          <= 1'b0;
    end else if (!active) begin
      tx <= 1'b0;
      if (start) begin
        active      <= 1'b1;
        tick        <= 1'b1;
        second_half <= 1'b1;
        shift       <= data;
        remaining   <= (bits == 3'd0) ? 4'd9 : {1'b0, bits} + 4'd1;
      end
    end else if (!tick) begin
      tick <= 1'b1;
    end else begin
      tick <= 1'b0;
      if (second_half) begin
        // symbol boundary
        if (remaining == 4'd0) begin
          active <= 1'b0;
          tx     <= 1'b0;
        end else begin
          tx          <= ~tx;
          second_half <= 1'b0;
          bit_now     <= shift[7] || remaining == 4'd1;  // the last symbol is the dummy data-1
          shift       <= {shift[6:0], 1'b0};
          remaining   <= remaining - 4'd1;
        end
      end else begin
        // mid-symbol
        second_half <= 1'b1;
        if (!bit_now)
          tx <= ~tx;
      end
    end
  end

endmodule
