// rxm_params: the model's parameter file and its case plusargs.
//
// The file is the one of the contracts page, "The model's parameter file": one item a line,
// `key value [value ...]`, `#` starts a comment, SI units. A table key gives its length first
// (`chan14_pulse n v0 .. v(n-1)`). Every key of the contract is required: a missing key, a key
// without its values or a table whose length disagrees stops the model with a message, never a
// default.
package rxm_params;

  string tok_[string][$];          // key -> its values as written

  // the contract's keys; a table key is read with table(), a scalar with p()
  localparam int NKEYS = 31;
  localparam string KEYS [NKEYS] = '{
    "corner", "vdd", "temp", "ui", "dt", "chan14_pulse", "chan18_pulse", "fe_pulse",
    "zero_residual", "ctle_gain", "ctle_fz", "ctle_fp1", "ctle_fp2", "ctle_vlin", "ctle_offset",
    "ctle_noise", "vcm", "kick_diff", "kick_cm", "slicer_P_thr0", "slicer_M_thr0",
    "slicer_P_trim_w", "slicer_M_trim_w", "slicer_P_tap", "slicer_M_tap", "slicer_noise",
    "slicer_aperture", "slicer_tres20", "slicer_tau", "ck_delay", "ckb_delay"};

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  // Reads FILE into tok_; stops on a file that cannot be opened or on any missing key.
  function automatic void load(string file);
    int fd;
    string line, missing;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "rx_model: cannot open the parameter file '%s'", file);
    while ($fgets(line, fd) != 0) begin
      string key, tok;
      string vals[$];
      for (int i = 0; i < line.len(); i++) begin
        byte c = line.getc(i);
        if (c == "#") break;
        if (is_space(c)) begin
          if (tok.len() > 0) begin
            if (key.len() == 0) key = tok; else vals.push_back(tok);
            tok = "";
          end
        end else tok = {tok, string'(c)};
      end
      if (tok.len() > 0) begin
        if (key.len() == 0) key = tok; else vals.push_back(tok);
      end
      if (key.len() == 0) continue;
      if (vals.size() == 0) $fatal(1, "rx_model: key '%s' in %s has no value", key, file);
      tok_[key] = vals;
    end
    $fclose(fd);
    missing = "";
    foreach (KEYS[i]) if (!tok_.exists(KEYS[i])) missing = {missing, " ", KEYS[i]};
    if (missing.len() > 0)
      $fatal(1, "rx_model: parameter file %s lacks the key(s):%s", file, missing);
  endfunction

  function automatic string s(string key);
    if (!tok_.exists(key)) $fatal(1, "rx_model: missing parameter '%s'", key);
    return tok_[key][0];
  endfunction

  // a scalar: exactly one value
  function automatic real p(string key);
    if (!tok_.exists(key)) $fatal(1, "rx_model: missing parameter '%s'", key);
    if (tok_[key].size() != 1)
      $fatal(1, "rx_model: parameter '%s' has %0d values, one expected", key, tok_[key].size());
    return tok_[key][0].atoreal();
  endfunction

  // a list of exactly n values (trim weights, tap tables)
  function automatic void values(string key, int n, ref real v[$]);
    if (!tok_.exists(key)) $fatal(1, "rx_model: missing parameter '%s'", key);
    if (tok_[key].size() != n)
      $fatal(1, "rx_model: parameter '%s' has %0d values, %0d expected", key, tok_[key].size(), n);
    v = {};
    for (int i = 0; i < n; i++) v.push_back(tok_[key][i].atoreal());
  endfunction

  // a response table: its length n, then n values
  function automatic void response(string key, ref real v[$]);
    int n;
    if (!tok_.exists(key)) $fatal(1, "rx_model: missing parameter '%s'", key);
    n = tok_[key][0].atoi();
    if (n < 2 || tok_[key].size() != n + 1)
      $fatal(1, "rx_model: table '%s' gives length %0d but holds %0d values", key, n,
             tok_[key].size() - 1);
    v = {};
    for (int i = 1; i <= n; i++) v.push_back(tok_[key][i].atoreal());
  endfunction

  // --- case plusargs (documented in rx_model's header)
  function automatic real plus_real(string name, real dflt);
    real v;
    string fmt = {name, "=%g"};
    if ($value$plusargs(fmt, v)) return v;
    return dflt;
  endfunction

  function automatic bit plus_given(string name);
    real v;
    string fmt = {name, "=%g"};
    return $value$plusargs(fmt, v) != 0;
  endfunction

endpackage
