// A reader command on the model: wake from an empty store, then a delimiter and data-0 symbols.
`timescale 1ns/1ps
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/revtag_tt.params"
`endif
module model_frame #(
  parameter real PAV_DBM = -8.0,
  parameter real ILOAD = 5e-6,
  parameter integer SYMBOLS = 2,
  parameter real WAKE_US = 200.0
);
  localparam real DELIMITER = 12500.0;   // ns
  localparam real TARI = 6250.0;
  localparam real PULSE = 3100.0;        // at the envelope's 50% points
  localparam real EDGE = 500.0;          // linear ramp
  localparam real LOW = 0.1;             // 90% depth
  localparam real LEAD_IN = 2000.0;

  real pav_dbm = PAV_DBM;
  real envelope = 1.0;
  real iload = ILOAD;
  logic tx = 1'b0;
  real vrec, vreg, gamma_re, gamma_im;
  logic rx;

  revtag_model #(.PARAMS(`MODEL_PARAMS)) dut (
    .pav_dbm(pav_dbm), .envelope(envelope), .iload(iload), .tx(tx),
    .vrec(vrec), .vreg(vreg), .rx(rx), .gamma_re(gamma_re), .gamma_im(gamma_im)
  );

  // PULSES
  real starts [0:SYMBOLS];
  real stops [0:SYMBOLS];
  real frame_start, frame_stop;
  initial begin
    frame_start = WAKE_US * 1000.0;
    starts[0] = frame_start + LEAD_IN;
    stops[0] = starts[0] + DELIMITER;
    for (integer k = 1; k <= SYMBOLS; k++) begin
      starts[k] = stops[0] + (k - 1) * TARI + (TARI - PULSE);
      stops[k] = starts[k] + PULSE;
    end
    frame_stop = stops[SYMBOLS] + TARI;
  end

  // ENVELOPE
  function automatic real level(input real t);
    real depth = 0.0;
    for (integer k = 0; k <= SYMBOLS; k++) begin
      if (t > starts[k] - EDGE / 2 && t < stops[k] + EDGE / 2) begin
        if (t < starts[k] + EDGE / 2)
          depth = (t - starts[k] + EDGE / 2) / EDGE;
        else if (t > stops[k] - EDGE / 2)
          depth = (stops[k] + EDGE / 2 - t) / EDGE;
        else
          depth = 1.0;
      end
    end
    return 1.0 - depth * (1.0 - LOW);
  endfunction

  always #(1.0) envelope = level($realtime);

  // CHECKS
  // Every pulse must take rx low between its start and 1 us after its end, and rx may fall nowhere else.
  integer seen [0:SYMBOLS];
  integer errors = 0, spurious = 0;
  real vrec_min = 10.0, vrec_max = 0.0, vreg_min = 10.0, vreg_max = 0.0;
  logic rx_before = 1'b1;
  initial for (integer k = 0; k <= SYMBOLS; k++) seen[k] = 0;

  always #(1.0) begin
    if ($realtime >= frame_start) begin
      integer pulse;
      pulse = -1;
      for (integer k = 0; k <= SYMBOLS; k++)
        if ($realtime >= starts[k] && $realtime <= stops[k] + 1000.0) pulse = k;
      if (rx_before && !rx) begin
        if (pulse < 0) spurious = spurious + 1;
        else seen[pulse] = seen[pulse] + 1;
      end
      if (vrec < vrec_min) vrec_min = vrec;
      if (vrec > vrec_max) vrec_max = vrec;
      if (vreg < vreg_min) vreg_min = vreg;
      if (vreg > vreg_max) vreg_max = vreg;
    end
    rx_before = rx;
  end

  initial begin
    #(WAKE_US * 1000.0);
    if (rx !== 1'b1) $display("rx is not high at the start of the frame");
    #(frame_stop - frame_start);
    errors = spurious;
    for (integer k = 0; k <= SYMBOLS; k++)
      if (seen[k] != 1) errors = errors + 1;
    $display("pav_dbm = %.2f", PAV_DBM);
    $display("errors = %0d", errors + (rx_before !== 1'b1));
    $display("vrec_min = %.6f", vrec_min);
    $display("vrec_max = %.6f", vrec_max);
    $display("vreg_min = %.6f", vreg_min);
    $display("vreg_max = %.6f", vreg_max);
    $finish;
  end
endmodule
