// The model at one steady point, from an empty store.
`timescale 1ns/1ps
// Icarus 13 binds only a literal to the model's string parameter, so the file comes in as a macro.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model.params"
`endif
module model_point #(
  parameter real PAV_DBM = -8.0,
  parameter real ILOAD = 10e-6,
  parameter real STOP_US = 300.0
);
  real pav_dbm = PAV_DBM;
  real envelope = 1.0;
  real iload = ILOAD;
  logic tx = 1'b0;
  real vrec, vreg, gamma_re, gamma_im;
  logic rx;
  real vrec_before, t_wake;

  revtag_model #(.PARAMS(`MODEL_PARAMS)) dut (
    .pav_dbm(pav_dbm), .envelope(envelope), .iload(iload), .tx(tx),
    .vrec(vrec), .vreg(vreg), .rx(rx), .gamma_re(gamma_re), .gamma_im(gamma_im)
  );

  // WAKE
  // The last time at which vreg was outside its window
  initial t_wake = 0.0;
  always #(1.0) if (vreg < 1.35 || vreg > 1.45) t_wake = $realtime;

  // TRACE
  // With +trace=FILE, time, vrec and vreg every 100 ns
  string trace_name;
  integer trace = 0;
  initial
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace = $fopen(trace_name, "w");
      if (trace == 0) $fatal(1, "model_point: cannot write %s", trace_name);
      $fdisplay(trace, "time vrec vreg");
      forever begin
        $fdisplay(trace, "%.4e %.6f %.6f", $realtime * 1e-9, vrec, vreg);
        #(100.0);
      end
    end

  initial begin
    #(STOP_US * 1000.0 - 20000.0);
    vrec_before = vrec;
    #(20000.0);
    $display("model_vrec = %.6f", vrec);
    $display("model_vreg = %.6f", vreg);
    $display("model_creep_mv = %.6f", (vrec - vrec_before) * 1e3);
    $display("model_wake_us = %.3f", t_wake / 1000.0);
    $display("model_rx = %0d", rx);
    $finish;
  end
endmodule
