// d_cosim wrapper of tag_logic with one input and one output vector, replying with two bits, 1 then 0.
`timescale 1ns / 1ps

module tag_cosim (
  input  logic [3:0] stimulus,  // clk, rst_n, rx, reply_start
  output logic [3:0] response   // tx, symbol_valid, symbol
);

  tag_logic logic_under_test (
    .clk          (stimulus[3]),
    .rst_n        (stimulus[2]),
    .rx           (stimulus[1]),
    .reply_start  (stimulus[0]),
    .reply_data   (8'b1000_0000),
    .reply_bits   (3'd2),
    .tx           (response[3]),
    .symbol_valid (response[2]),
    .symbol       (response[1:0])
  );

endmodule
