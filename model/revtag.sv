// Real-number model of the revtag front end, driven by parameters extracted from its blocks.
`timescale 1ns/1ps
module revtag_model #(parameter string PARAMS = "model.params") (
  input  real  pav_dbm,    // available power at the antenna, dBm
  input  real  envelope,   // reader's carrier amplitude as a fraction of CW (1 CW, 0.1 at 90% depth)
  input  real  iload,      // logic's average current on vreg, A
  input  logic tx,         // reflection state
  output real  vrec,       // rectified node, V
  output real  vreg,       // regulated rail, V
  output logic rx,         // comparator output, high while the carrier is up
  output real  gamma_re,   // reflection coefficient at the port, against the antenna
  output real  gamma_im
);

  localparam real STEP_NS = 1.0;
  localparam real STEP = STEP_NS * 1e-9;
  localparam integer MAX_PARAMS = 64;

  // PARAMETER FILE
  string names [0:MAX_PARAMS-1];
  real   values [0:MAX_PARAMS-1];
  integer count = 0;

  task automatic read_params;
    integer file, fields;
    string line, name, rest;
    real value;
    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "revtag_model: cannot open parameter file %s", PARAMS);
    while ($fgets(line, file)) begin
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields <= 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2) $fatal(1, "revtag_model: %s: cannot read line '%s'", PARAMS, line);
      if (count == MAX_PARAMS) $fatal(1, "revtag_model: %s: more than %0d parameters", PARAMS, MAX_PARAMS);
      names[count] = name;
      values[count] = value;
      count = count + 1;
    end
    $fclose(file);
  endtask

  function automatic real param(input string name);
    for (integer i = 0; i < count; i = i + 1)
      if (names[i] == name) return values[i];
    $fatal(1, "revtag_model: %s has no parameter %s", PARAMS, name);
    return 0.0;
  endfunction

  // RECTIFIER
  real rect_low_w, rect_high_w, rect_voc_low, rect_voc_high, rect_isc_low, rect_isc_high, rect_shape;
  // STORE AND FRONT-END LOAD
  real store_f, quiescent_s;
  // LIMITER
  real lim_own_s, lim_spec_a, lim_knee_v, lim_slope_v;
  // REGULATOR
  real ldo_vset, ldo_rload, ldo_drop, ldo_rdrop, ldo_tau;
  // ENVELOPE DETECTOR AND COMPARATOR
  real env_cw_v, env_exponent, env_fall, env_rise, dref_ratio, dref_track, dref_hold;
  real comp_offset, comp_hyst, comp_delay_ns;
  // REFLECTION
  real gamma_low_re, gamma_low_im, gamma_high_re, gamma_high_im;

  initial begin
    read_params();
    rect_low_w    = 1e-3 * 10.0 ** (param("rect_low_dbm") / 10.0);
    rect_high_w   = 1e-3 * 10.0 ** (param("rect_high_dbm") / 10.0);
    rect_voc_low  = param("rect_voc_low_v");
    rect_voc_high = param("rect_voc_high_v");
    rect_isc_low  = param("rect_isc_low_a");
    rect_isc_high = param("rect_isc_high_a");
    rect_shape    = param("rect_shape");
    store_f       = param("store_f");
    quiescent_s   = param("quiescent_s");
    lim_own_s     = param("lim_own_s");
    lim_spec_a    = param("lim_spec_a");
    lim_knee_v    = param("lim_knee_v");
    lim_slope_v   = param("lim_slope_v");
    ldo_vset      = param("ldo_vset_v");
    ldo_rload     = param("ldo_rload_ohm");
    ldo_drop      = param("ldo_drop_v");
    ldo_rdrop     = param("ldo_rdrop_ohm");
    ldo_tau       = param("ldo_tau_s");
    env_cw_v      = param("env_cw_v");
    env_exponent  = param("env_exponent");
    env_fall      = param("env_fall_s");
    env_rise      = param("env_rise_s");
    dref_ratio    = param("dref_ratio");
    dref_track    = param("dref_track_s");
    dref_hold     = param("dref_hold_s");
    comp_offset   = param("comp_offset_v");
    comp_hyst     = param("comp_hyst_v");
    comp_delay_ns = param("comp_delay_s") * 1e9;
    gamma_low_re  = param("gamma_low_re");
    gamma_low_im  = param("gamma_low_im");
    gamma_high_re = param("gamma_high_re");
    gamma_high_im = param("gamma_high_im");
  end

  // STATE
  real p_rect, voc, isc, i_rect, i_limiter, i_quiescent, i_pass;
  real vreg_target, venv, vdref, venv_target;
  logic decision;

  initial begin
    vrec = 0.0;
    vreg = 0.0;
    venv = 0.0;
    vdref = 0.0;
    decision = 1'b0;
    rx = 1'b0;
  end

  // Parameters are read in the first initial block at time 0, so the loop starts one step later.
  always begin
    #(STEP_NS);

    // RECTIFIER
    // Its open-circuit voltage and short-circuit current follow power laws through the
    // two extracted power levels. The carrier power into it scales with envelope squared.
    p_rect = 1e-3 * 10.0 ** (pav_dbm / 10.0) * envelope * envelope;
    if (p_rect > 0.0) begin
      voc = rect_voc_high * (p_rect / rect_high_w) ** ($ln(rect_voc_high / rect_voc_low) / $ln(rect_high_w / rect_low_w));
      isc = rect_isc_high * (p_rect / rect_high_w) ** ($ln(rect_isc_high / rect_isc_low) / $ln(rect_high_w / rect_low_w));
    end else begin
      voc = 0.0;
      isc = 0.0;
    end
    i_rect = (vrec < voc) ? isc * (1.0 - (vrec / voc) ** rect_shape) : 0.0;

    // LIMITER
    i_limiter = lim_own_s * vrec + lim_spec_a * ($ln(1.0 + $exp((vrec - lim_knee_v) / (2.0 * lim_slope_v)))) ** 2;

    // REGULATOR
    // One pole toward the lower of its set point and the dropout limit.
    vreg_target = ldo_vset - ldo_rload * iload;
    if (vrec - ldo_drop - ldo_rdrop * iload < vreg_target)
      vreg_target = vrec - ldo_drop - ldo_rdrop * iload;
    if (vreg_target < 0.0)
      vreg_target = 0.0;
    vreg = vreg + (vreg_target - vreg) * STEP / ldo_tau;
    i_pass = (vreg > 0.0) ? iload : 0.0;

    // STORE
    i_quiescent = quiescent_s * vrec;
    vrec = vrec + (i_rect - i_limiter - i_quiescent - i_pass) * STEP / store_f;
    if (vrec < 0.0)
      vrec = 0.0;

    // ENVELOPE DETECTOR
    // venv follows a power law in the carrier's amplitude through its CW and 90% depth levels.
    // vdref charges toward its share of venv only while venv is above it, and holds otherwise.
    venv_target = (p_rect > 0.0) ? env_cw_v * (p_rect / rect_high_w) ** (env_exponent / 2.0) : 0.0;
    venv = venv + (venv_target - venv) * STEP / ((venv_target > venv) ? env_rise : env_fall);
    if (venv > vdref)
      vdref = vdref + (dref_ratio * venv - vdref) * STEP / dref_track;
    else
      vdref = vdref - vdref * STEP / dref_hold;

    // COMPARATOR
    if (venv - vdref - comp_offset > comp_hyst / 2.0)
      decision = 1'b1;
    else if (venv - vdref - comp_offset < -comp_hyst / 2.0)
      decision = 1'b0;
    rx <= #(comp_delay_ns) decision;

    // REFLECTION
    gamma_re = tx ? gamma_high_re : gamma_low_re;
    gamma_im = tx ? gamma_high_im : gamma_low_im;
  end

endmodule
