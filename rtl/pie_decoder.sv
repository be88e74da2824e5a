// PIE symbol decoder on the synchronised rx, timed in clocks of 2.56 MHz.
module pie_decoder (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       rx,            // synchronised and deglitched
  output logic       symbol_valid,
  output logic [1:0] symbol         // 1 delimiter, 2 data-0, 3 data-1, 0 between symbols
);

  // THRESHOLDS
  // One clock is 0.39 us and Tari 6.25 us is 16 clocks. A low of 20 to 40
  // clocks (7.8 to 15.6 us) is a delimiter, 12.5 us being 32. Between rising
  // edges, 10 to 19 clocks is a data-0 (one Tari) and 20 to 40 a data-1 (1.5
  // to 2 Tari), so the split lies halfway between 1 and 1.5 Tari.
  localparam logic [5:0] DELIMITER_MIN = 6'd20;
  localparam logic [5:0] DELIMITER_MAX = 6'd40;
  localparam logic [5:0] DATA0_MIN     = 6'd10;
  localparam logic [5:0] DATA1_MIN     = 6'd20;
  localparam logic [5:0] DATA1_MAX     = 6'd40;

  localparam logic [1:0] NONE      = 2'd0;
  localparam logic [1:0] DELIMITER = 2'd1;
  localparam logic [1:0] DATA0     = 2'd2;
  localparam logic [1:0] DATA1     = 2'd3;

  logic       rx_last;
  logic       framed;     // a delimiter has opened the frame
  logic [5:0] period;     // clocks since the last rising edge
  logic [5:0] low_count;  // clocks of the present low
  logic       rise;
  logic [1:0] found;

  assign rise = rx && !rx_last;

  // CLASSIFY
  always_comb begin
    found = NONE;
    if (rise) begin
      if (low_count >= DELIMITER_MIN && low_count <= DELIMITER_MAX)
        found = DELIMITER;
      else if (framed && period >= DATA0_MIN && period < DATA1_MIN)
        found = DATA0;
      else if (framed && period >= DATA1_MIN && period <= DATA1_MAX)
        found = DATA1;
    end
  end

  // COUNTERS
  // Both counters stop at 63, which lies above every limit.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rx_last   <= 1'b1;
      framed    <= 1'b0;
      period    <= 6'd0;
      low_count <= 6'd0;
    end else begin
      rx_last <= rx;
      if (rise) begin
        framed    <= (found != NONE);
        period    <= 6'd1;
        low_count <= 6'd0;
      end else begin
        if (period != 6'h3f)
          period <= period + 6'd1;
        if (!rx && low_count != 6'h3f)
          low_count <= low_count + 6'd1;
      end
    end
  end

  // OUTPUT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      symbol_valid <= 1'b0;
      symbol       <= NONE;
    end else begin
      symbol_valid <= (found != NONE);
      symbol       <= found;
    end
  end

endmodule
