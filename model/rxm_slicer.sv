// rxm_slicer: one StrongARM slicer of a speculative pair, input-referred.
//
//   threshold = thr0 + sum over set trim bits b of w_b + tap(k) + offset_case
//   decision  = v + n_slicer > threshold,        n_slicer ~ N(0, slicer_noise), seeded
//   t_resolve = tres20 + tau ln(20 mV / |v - threshold|)   (clk to dmux: latch and select included)
//
// thr0, w_b and tap(k) are the P or M slicer's own tables (slicer_P_* / slicer_M_*): tap(k) is the
// shift at tap code k against code 0 with the trims at 32, positive for P and negative for M.
// k is the tap code the thermometer tapt[15:1] gives (its count of ones).
package rxm_slicer;

  localparam int P = 0, M = 1;
  real thr0_[2], trim_w_[2][6], tap_[2][16];
  real noise_, aperture_, tres20_, tau_, kick_diff_;
  longint unsigned rng_ = 64'h9E3779B97F4A7C15;

  function automatic void init(int seed);
    string side[2] = '{"P", "M"};
    real v[$];
    for (int s = 0; s < 2; s++) begin
      thr0_[s] = rxm_params::p({"slicer_", side[s], "_thr0"});
      rxm_params::values({"slicer_", side[s], "_trim_w"}, 6, v);
      for (int b = 0; b < 6; b++) trim_w_[s][b] = v[b];
      rxm_params::values({"slicer_", side[s], "_tap"}, 16, v);
      for (int k = 0; k < 16; k++) tap_[s][k] = v[k];
    end
    noise_ = rxm_params::p("slicer_noise");
    aperture_ = rxm_params::p("slicer_aperture");
    tres20_ = rxm_params::p("slicer_tres20");
    tau_ = rxm_params::p("slicer_tau");
    kick_diff_ = rxm_params::p("kick_diff");
    rng_ = 64'h9E3779B97F4A7C15 ^ longint'(seed) * 64'hBF58476D1CE4E5B9;
    if (rng_ == 0) rng_ = 1;
  endfunction

  function automatic real threshold(int side, logic [5:0] trim, int tap_code, real offset_case);
    real t = thr0_[side] + offset_case;
    for (int b = 0; b < 6; b++) if (trim[b]) t += trim_w_[side][b];
    return t + tap_[side][tap_code];
  endfunction

  function automatic real resolve_time(real overdrive);
    real od = (overdrive < 0) ? -overdrive : overdrive;
    if (od < 1e-9) od = 1e-9;                  // 1 nV: a metastable decision reads as ~tau ln(2e7)
    return tres20_ + tau_ * $ln(0.02 / od);
  endfunction

  // the tap code of a thermometer: its count of ones (validity is asserted by the caller)
  function automatic int tap_code(logic [15:1] tapt);
    int k = 0;
    for (int i = 1; i <= 15; i++) if (tapt[i]) k++;
    return k;
  endfunction

  function automatic bit is_thermometer(logic [15:1] tapt);
    bit seen_zero = 0;
    for (int i = 1; i <= 15; i++) begin
      if (!tapt[i]) seen_zero = 1;
      else if (seen_zero) return 0;
    end
    return 1;
  endfunction

  // --- seeded Gaussian noise: xorshift64* and Box-Muller
  function automatic real uniform();
    rng_ ^= rng_ >> 12;
    rng_ ^= rng_ << 25;
    rng_ ^= rng_ >> 27;
    return (real'((rng_ * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    real u1 = uniform(), u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real noise();      return noise_;     endfunction
  function automatic real aperture();   return aperture_;  endfunction
  function automatic real kick_diff();  return kick_diff_; endfunction
  function automatic real tap(int side, int k); return tap_[side][k]; endfunction
  // h1 of tap code k, (P - M)/2 of the tables, and the code whose h1 is nearest a pulse's h1
  function automatic real h1_of_code(int k); return (tap_[P][k] - tap_[M][k]) / 2; endfunction
  function automatic int code_nearest(real h1);
    int best = 0;
    for (int k = 1; k < 16; k++) begin
      real e = h1_of_code(k) - h1, eb = h1_of_code(best) - h1;
      if ((e < 0 ? -e : e) < (eb < 0 ? -eb : eb)) best = k;
    end
    return best;
  endfunction
  // the architecture's eye threshold of a slicer (its Eye definition): +h1 (P) or -h1 (M) of tap
  // code k plus the slicer's residual offset at its trim code, thr0 + the weights of the code's set
  // bits (the trim table, taken at tap 0); the lane bench's slicer_thresholds is the same sum
  function automatic real residual(int side, logic [5:0] trim);
    real t = thr0_[side];
    for (int b = 0; b < 6; b++) if (trim[b]) t += trim_w_[side][b];
    return t;
  endfunction
  function automatic real eye_threshold(int side, logic [5:0] trim, int k);
    return ((side == P) ? h1_of_code(k) : -h1_of_code(k)) + residual(side, trim);
  endfunction
  function automatic real trim_lsb();   return (trim_w_[P][0] + trim_w_[M][0]) / 2; endfunction
  // the threshold's move when a slicer's trim goes from code to code + k (k may be negative), from
  // its own trim table: the training's margin offset in volts
  function automatic real trim_move(int side, int code, int k);
    real t = 0.0;
    for (int b = 0; b < 6; b++) t += (((code + k) >> b) & 1) * trim_w_[side][b] - ((code >> b) & 1) * trim_w_[side][b];
    return t;
  endfunction

endpackage
