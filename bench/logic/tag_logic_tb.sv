`timescale 1ns/1ps

// Icarus 13 can't pass a string parameter on by name (steveicarus/iverilog
// issue 1442), so the model's parameter file comes in as a macro literal.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/revtag_tt.params"
`endif

module tag_logic_tb;

  // READER AND TAG TIMING
  localparam real CLOCK_NS     = 390.625;  // 2.56 MHz
  localparam real TARI_NS      = 6250.0;
  localparam real PULSE_NS     = 3100.0;   // low pulse between its 50% points
  localparam real DELIMITER_NS = 12500.0;
  localparam real EDGE_NS      = 500.0;    // linear ramp of the carrier's envelope
  localparam real GAP_NS       = 10000.0;  // CW between commands
  localparam real RESET_AT_NS  = 5000.0;   // into a data-1 of 2 Tari, after the previous symbol is out
  localparam real LOW          = 0.1;      // 90% depth
  localparam int  STEPS        = 10;       // per envelope ramp

  // FRONT END
  localparam real PAV_DBM     = -8.0;
  localparam real ILOAD       = 5e-6;
  localparam real VREG_READY  = 1.35;
  localparam real GAMMA_SPLIT = 0.1;       // half of the least |G1 - G2| that the design must give

  // LIMITS BY COUNT
  localparam int WAKE_CLOCKS  = 25600;     // 10 ms from an empty store
  localparam int RUN_CLOCKS   = 80000;
  localparam int RESET_CLOCKS = 4;
  localparam int REST_CLOCKS  = 8;

  localparam logic [1:0] DELIMITER = 2'd1;
  localparam logic [1:0] DATA0     = 2'd2;
  localparam logic [1:0] DATA1     = 2'd3;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       reply_start = 1'b0;
  logic [7:0] reply_data = 8'd0;
  logic [2:0] reply_bits = 3'd0;
  logic       tx;
  logic       rx;
  logic       symbol_valid;
  logic [1:0] symbol;

  real pav_dbm = PAV_DBM;
  real envelope = 1.0;
  real iload = ILOAD;
  real vrec;
  real vreg;
  real gamma_re;
  real gamma_im;

  int checks = 0;
  int planned = 0;        // least number of checks that the stimulus implies
  int failures = 0;
  int unknowns = 0;
  int samples = 0;        // clocks on which the outputs were sampled for unknowns
  int clocks = 0;
  int first_sample = 0;   // clock on which reset was first asserted
  int received = 0;
  bit sampling = 1'b0;
  logic [1:0] expected[$];

  // DEVICES
  revtag_model #(.PARAMS(`MODEL_PARAMS)) front_end (
    .pav_dbm  (pav_dbm),
    .envelope (envelope),
    .iload    (iload),
    .tx       (tx),
    .vrec     (vrec),
    .vreg     (vreg),
    .rx       (rx),
    .gamma_re (gamma_re),
    .gamma_im (gamma_im)
  );

  tag_logic dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .rx           (rx),
    .reply_start  (reply_start),
    .reply_data   (reply_data),
    .reply_bits   (reply_bits),
    .tx           (tx),
    .symbol_valid (symbol_valid),
    .symbol       (symbol)
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  // CHECKS
  function automatic void check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endfunction

  function automatic string name(input logic [1:0] value);
    case (value)
      DELIMITER: return "delimiter";
      DATA0:     return "data-0";
      DATA1:     return "data-1";
      default:   return $sformatf("%b", value);
    endcase
  endfunction

  function automatic bit reflecting(input real rest_re, input real rest_im);
    return $sqrt((gamma_re - rest_re) ** 2 + (gamma_im - rest_im) ** 2) > GAMMA_SPLIT;
  endfunction

  // MONITORS
  always @(posedge clk) begin
    clocks++;
    if (clocks > RUN_CLOCKS)
      $fatal(1, "no end after %0d clocks", RUN_CLOCKS);
  end

  always @(negedge clk) begin
    if (sampling) begin
      samples++;
      unknowns += int'($isunknown(tx)) + int'($isunknown(symbol_valid)) + int'($isunknown(symbol));
    end
  end

  always @(negedge clk) begin
    if (symbol_valid === 1'b1) begin
      received++;
      if (expected.size() == 0) begin
        failures++;
        $display("FAIL at %0.3f us: unexpected %s", $realtime / 1000.0, name(symbol));
      end else begin
        check(symbol === expected[0],
              $sformatf("got %s where %s was sent", name(symbol), name(expected[0])));
        void'(expected.pop_front());
      end
    end
  end

  // READER
  task automatic ramp(input real target);
    real from;
    from = envelope;
    for (int step = 1; step <= STEPS; step++) begin
      #(EDGE_NS / STEPS);
      envelope = from + (target - from) * step / STEPS;
    end
  endtask

  // length between the 50% points of the envelope
  task automatic low_pulse(input real length_ns);
    ramp(LOW);
    #(length_ns - EDGE_NS);
    ramp(1.0);
  endtask

  task automatic pulse_reset;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (RESET_CLOCKS) begin
      @(negedge clk);
      check(tx === 1'b0 && symbol_valid === 1'b0, "outputs at rest while reset is asserted");
    end
    rst_n = 1'b1;
  endtask

  task automatic data_symbol(input bit value, input real data1_ns, input bit reset_inside);
    real high_ns;
    real start;
    high_ns = (value ? data1_ns : TARI_NS) - PULSE_NS - EDGE_NS;
    if (reset_inside) begin
      start = $realtime;
      #(RESET_AT_NS);
      check(expected.size() == 0, "symbols before the reset all recovered");
      pulse_reset();
      #(start + high_ns - $realtime);
    end else begin
      #(high_ns);
    end
    low_pulse(PULSE_NS);
  endtask

  // A delimiter and count data symbols, pattern's MSB first. A reset is
  // asserted inside data symbol reset_at (-1 for none), after which the
  // decoder must stay silent until the next delimiter.
  task automatic send_frame(input int count, input logic [15:0] pattern, input real data1_tari,
                            input int reset_at);
    int sent;
    bit value;
    sent = (reset_at < 0) ? count : reset_at;
    planned += sent + 2 + ((reset_at < 0) ? 0 : 1 + RESET_CLOCKS);
    expected.push_back(DELIMITER);
    low_pulse(DELIMITER_NS);

    for (int index = 0; index < count; index++) begin
      value = pattern[count - 1 - index];
      if (index < sent)
        expected.push_back(value ? DATA1 : DATA0);
      data_symbol(value, data1_tari * TARI_NS, index == reset_at);
    end

    #(GAP_NS);
    check(expected.size() == 0, $sformatf("%0d symbols of the frame not recovered", expected.size()));
    expected.delete();
  endtask

  // data pulses with no delimiter before them must give no symbol
  task automatic send_orphans;
    int received_before;
    planned += 1;
    received_before = received;
    repeat (3) begin
      #(TARI_NS - PULSE_NS - EDGE_NS);
      low_pulse(PULSE_NS);
    end
    #(GAP_NS);
    check(received == received_before, "no symbol from data pulses without a delimiter");
  endtask

  // TAG REPLY
  // The reply is read back from the model's reflection coefficient. tx must
  // rise one clock after reply_start is sampled, and each FM0 half-symbol
  // lasts two clocks, so the reflection is sampled at every falling edge
  // of clk. restart_at pulses reply_start again in that half-symbol, which
  // must be ignored, and reset_at asserts reset there.
  task automatic send_reply(input logic [7:0] data, input logic [2:0] bits,
                            input int restart_at, input int reset_at);
    int count;
    int halves;
    real rest_re;
    real rest_im;
    bit level[0:17];
    bit first;
    bit second;
    bit previous;
    bit expected_bit;
    count = (bits == 3'd0) ? 8 : int'(bits);
    halves = 2 * (count + 1);
    if (reset_at < 0)
      planned += 2 + halves + 2 * (count + 1) + REST_CLOCKS;
    else
      planned += 2 + reset_at + RESET_CLOCKS + REST_CLOCKS;

    @(negedge clk);
    check(tx === 1'b0, "tx low at rest before the reply");
    rest_re = gamma_re;
    rest_im = gamma_im;
    reply_data = data;
    reply_bits = bits;
    reply_start = 1'b1;
    @(negedge clk);
    reply_start = 1'b0;
    check(!reflecting(rest_re, rest_im), "reflection at rest in the clock after reply_start is sampled");

    for (int half = 0; half < halves; half++) begin
      if (half == reset_at) begin
        pulse_reset();
        repeat (REST_CLOCKS) begin
          @(negedge clk);
          check(!reflecting(rest_re, rest_im), "reflection at rest after a reset in the reply");
        end
        return;
      end
      @(negedge clk);
      first = reflecting(rest_re, rest_im);
      if (half == restart_at) begin
        reply_data = ~data;
        reply_bits = 3'd1;
        reply_start = 1'b1;
      end
      @(negedge clk);
      second = reflecting(rest_re, rest_im);
      reply_start = 1'b0;
      reply_data = data;
      reply_bits = bits;
      check(first == second, $sformatf("reflection steady through half-symbol %0d", half));
      level[half] = first;
    end

    // FM0 DECODE
    previous = 1'b0;
    for (int index = 0; index <= count; index++) begin
      check(level[2 * index] != previous, $sformatf("inversion at the start of symbol %0d", index));
      expected_bit = (index < count) ? data[7 - index] : 1'b1;
      check((level[2 * index] == level[2 * index + 1]) == expected_bit,
            $sformatf("symbol %0d of %0d read as %0d", index, count + 1, !expected_bit));
      previous = level[2 * index + 1];
    end

    repeat (REST_CLOCKS) begin
      @(negedge clk);
      check(!reflecting(rest_re, rest_im), "reflection at rest after the dummy data-1");
    end
  endtask

  // SEQUENCE
  // Reset falls before the first clock edge, so that no edge gives a flop a value before reset does.
  initial begin
    #(CLOCK_NS / 4);
    rst_n = 1'b0;
    @(negedge clk);
    sampling = 1'b1;
    first_sample = clocks;

    // wake from an empty store with reset held
    planned += 1;
    for (int count = 0; count < WAKE_CLOCKS && vreg < VREG_READY; count++)
      @(negedge clk);
    check(vreg >= VREG_READY, $sformatf("vreg %0.3f V after %0d clocks", vreg, WAKE_CLOCKS));
    $display("vreg %0.3f V, vrec %0.3f V after %0.1f us", vreg, vrec, $realtime / 1000.0);
    repeat (8) @(negedge clk);
    rst_n = 1'b1;
    #(GAP_NS);

    // reader commands
    send_orphans();
    send_frame(6, 16'b010011, 2.0, -1);
    send_frame(7, 16'b1011001, 1.5, -1);
    send_frame(4, 16'b1110, 1.75, -1);
    send_frame(1, 16'b0, 2.0, -1);

    // replies
    send_reply(8'b1000_0000, 3'd2, -1, -1);
    send_reply(8'hA5, 3'd0, -1, -1);
    send_reply(8'h00, 3'd0, -1, -1);
    send_reply(8'hFF, 3'd0, -1, -1);
    send_reply(8'h5A, 3'd7, 5, -1);
    send_reply(8'h80, 3'd1, -1, -1);
    send_reply(8'h00, 3'd1, -1, -1);
    send_reply(8'h66, 3'd3, -1, -1);

    // reset in a reply, then in a command
    send_reply(8'h3C, 3'd0, -1, 7);
    send_reply(8'hC3, 3'd0, -1, -1);
    send_frame(5, 16'b01101, 2.0, 2);
    send_frame(4, 16'b1001, 2.0, -1);
    send_reply(8'b1000_0000, 3'd2, -1, -1);

    repeat (8) @(negedge clk);
    if (checks < planned) begin
      failures += planned - checks;
      $display("FAIL: %0d checks made where the stimulus implies %0d", checks, planned);
    end
    // a clock without a sample counts as three unknown outputs
    if (samples < clocks - first_sample) begin
      unknowns += 3 * (clocks - first_sample - samples);
      $display("FAIL: outputs sampled on %0d of %0d clocks", samples, clocks - first_sample);
    end
    $display("checks = %0d", checks);
    $display("samples = %0d", samples);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $display("logic bench done");
    $finish;
  end

endmodule
