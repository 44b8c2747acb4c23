// Block parameters of one corner, as the block benches write them
`timescale 1ps/1fs

package model_params;

  string corner;
  real   fin_hz, vdd_mv;
  real   dcc_rise_ps[64], dcc_fall_ps[64];
  real   ckt_high_ps, duty_gain, split_skew_ps;
  real   qec_rise_ps[64], qec_fall_ps[64];
  real   path_rise_ps[4], path_fall_ps[4];
  real   dcc_det_gain, dcc_det_offset_mv, dcc_det_ripple_mv, dcc_det_tau_ns;
  real   qec_det_gain, qec_det_offset_mv, qec_det_ripple_mv, qec_det_tau_ns;
  real   cmp_offset_mv[2], cmp_trim_step_mv[2], cmp_noise_mv;
  real   cmp_offset_sigma_mv, dcc_det_offset_sigma_mv, qec_det_offset_sigma_mv;

  // phase order in the path tables
  localparam int I = 0, Q = 1, IB = 2, QB = 3;

  // failed assertions of every block model
  int assert_failures = 0;

  function automatic void fail(input string text);
    $display("model: parameter file error: %s", text);
    $fatal(1, "model: parameter file error");
  endfunction

  // A value must be the whole token, so "1.5e" or "0.3ps" fails.
  function automatic real number(input string name, input string token);
    real   value;
    string rest;
    if ($sscanf(token, "%f%s", value, rest) != 1)
      fail($sformatf("%s: value '%s' does not parse", name, token));
    return value;
  endfunction

  task automatic read(input string path);
    localparam int COUNT = 26;
    string names[COUNT] = '{"corner", "fin_hz", "vdd_mv", "dcc_rise_ps", "dcc_fall_ps",
                            "ckt_high_ps", "duty_gain", "split_skew_ps", "qec_rise_ps",
                            "qec_fall_ps", "path_rise_ps", "path_fall_ps", "dcc_det_gain",
                            "dcc_det_offset_mv", "dcc_det_ripple_mv", "dcc_det_tau_ns",
                            "qec_det_gain", "qec_det_offset_mv", "qec_det_ripple_mv",
                            "qec_det_tau_ns", "cmp_offset_mv", "cmp_trim_step_mv",
                            "cmp_noise_mv", "cmp_offset_sigma_mv", "dcc_det_offset_sigma_mv",
                            "qec_det_offset_sigma_mv"};
    int    sizes[COUNT] = '{1, 1, 1, 64, 64, 1, 1, 1, 64, 64, 4, 4, 1, 1, 1, 1, 1, 1, 1, 1,
                            2, 2, 1, 1, 1, 1};
    bit    seen[COUNT];
    real   values[64];
    int    fd, index;
    string token, word;

    fd = $fopen(path, "r");
    if (fd == 0) fail($sformatf("cannot open '%s'", path));

    while ($fscanf(fd, "%s", token) == 1) begin
      if (token.substr(0, 0) == "#") begin
        void'($fgets(word, fd));
        continue;
      end

      index = -1;
      for (int k = 0; k < COUNT; k++)
        if (names[k] == token) index = k;
      if (index < 0) fail($sformatf("unknown name '%s'", token));
      if (seen[index]) fail($sformatf("%s given twice", token));
      seen[index] = 1'b1;

      // A short line runs into the next name, which then fails to parse.
      for (int k = 0; k < sizes[index]; k++) begin
        if ($fscanf(fd, "%s", word) != 1)
          fail($sformatf("%s: %0d values, %0d read", token, sizes[index], k));
        if (token == "corner") corner = word;
        else values[k] = number(token, word);
      end

      if (token == "fin_hz")                      fin_hz = values[0];
      else if (token == "vdd_mv")                 vdd_mv = values[0];
      else if (token == "dcc_rise_ps")            foreach (dcc_rise_ps[k]) dcc_rise_ps[k] = values[k];
      else if (token == "dcc_fall_ps")            foreach (dcc_fall_ps[k]) dcc_fall_ps[k] = values[k];
      else if (token == "ckt_high_ps")            ckt_high_ps = values[0];
      else if (token == "duty_gain")              duty_gain = values[0];
      else if (token == "split_skew_ps")          split_skew_ps = values[0];
      else if (token == "qec_rise_ps")            foreach (qec_rise_ps[k]) qec_rise_ps[k] = values[k];
      else if (token == "qec_fall_ps")            foreach (qec_fall_ps[k]) qec_fall_ps[k] = values[k];
      else if (token == "path_rise_ps")           foreach (path_rise_ps[k]) path_rise_ps[k] = values[k];
      else if (token == "path_fall_ps")           foreach (path_fall_ps[k]) path_fall_ps[k] = values[k];
      else if (token == "dcc_det_gain")           dcc_det_gain = values[0];
      else if (token == "dcc_det_offset_mv")      dcc_det_offset_mv = values[0];
      else if (token == "dcc_det_ripple_mv")      dcc_det_ripple_mv = values[0];
      else if (token == "dcc_det_tau_ns")         dcc_det_tau_ns = values[0];
      else if (token == "qec_det_gain")           qec_det_gain = values[0];
      else if (token == "qec_det_offset_mv")      qec_det_offset_mv = values[0];
      else if (token == "qec_det_ripple_mv")      qec_det_ripple_mv = values[0];
      else if (token == "qec_det_tau_ns")         qec_det_tau_ns = values[0];
      else if (token == "cmp_offset_mv")          foreach (cmp_offset_mv[k]) cmp_offset_mv[k] = values[k];
      else if (token == "cmp_trim_step_mv")       foreach (cmp_trim_step_mv[k]) cmp_trim_step_mv[k] = values[k];
      else if (token == "cmp_noise_mv")           cmp_noise_mv = values[0];
      else if (token == "cmp_offset_sigma_mv")    cmp_offset_sigma_mv = values[0];
      else if (token == "dcc_det_offset_sigma_mv")dcc_det_offset_sigma_mv = values[0];
      else if (token == "qec_det_offset_sigma_mv")qec_det_offset_sigma_mv = values[0];
    end
    $fclose(fd);

    for (int k = 0; k < COUNT; k++)
      if (!seen[k]) fail($sformatf("%s missing", names[k]));

    // values the equations divide by
    if (fin_hz <= 0.0 || dcc_det_tau_ns <= 0.0 || qec_det_tau_ns <= 0.0 || cmp_trim_step_mv[0] <= 0.0
        || cmp_trim_step_mv[1] <= 0.0)
      fail("fin_hz, the time constants and the trim step must be positive");
    if (dcc_rise_ps[0] != 0.0 || dcc_fall_ps[0] != 0.0 || qec_rise_ps[0] != 0.0
        || qec_fall_ps[0] != 0.0)
      fail("entry 0 of every code table must be 0");

    $display("model: parameters of %s from %s, measured at %.3g Hz", corner, path, fin_hz);
  endtask

endpackage
