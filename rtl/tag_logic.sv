// Tag logic: PIE receive path from rx and FM0 reply on tx.
module tag_logic (
  input  logic       clk,          // 2.56 MHz
  input  logic       rst_n,
  input  logic       rx,           // comparator output, asynchronous
  input  logic       reply_start,  // a pulse starts the reply
  input  logic [7:0] reply_data,   // sent MSB first
  input  logic [2:0] reply_bits,   // number of bits to send, 0 for 8
  output logic       tx,           // reflection state, low at rest
  output logic       symbol_valid, // one clock per recovered symbol
  output logic [1:0] symbol        // 1 delimiter, 2 data-0, 3 data-1
);

  logic rx_clean;

  // RECEIVE
  rx_sync receive_sync (
    .clk      (clk),
    .rst_n    (rst_n),
    .rx       (rx),
    .rx_clean (rx_clean)
  );

  pie_decoder decoder (
    .clk          (clk),
    .rst_n        (rst_n),
    .rx           (rx_clean),
    .symbol_valid (symbol_valid),
    .symbol       (symbol)
  );

  // REPLY
  // tx rises exactly one clock after the edge that samples reply_start high.
  // A reply_start while a reply is running is ignored.
  fm0_encoder encoder (
    .clk   (clk),
    .rst_n (rst_n),
    .start (reply_start),
    .data  (reply_data),
    .bits  (reply_bits),
    .tx    (tx)
  );

endmodule
