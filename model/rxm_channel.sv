// rxm_channel: the channel from the far-end driver to inp-inn, as the FIR of its pulse response.
//
//   v(t) = sum_k s_k p(t - k ui)
//
// p is chan14_pulse or chan18_pulse: the differential response at inp-inn (rx_term with the CTLE
// as its load, zero = 0) to one symbol s = +1 of the driver, from the bit's launch, every dt.
// Sampled at bit n's instant t_s after its launch, the FIR's taps are the cursors
//   c_j = p(t_s + j ui),  v_n = sum_j s_(n-j) c_j,
// with j < 0 the pre-cursors (later bits already launched) and j > 0 the post-cursors.
package rxm_channel;

  localparam int MAXTAPS = 512;

  // p(t) by linear interpolation between the table's samples; 0 before the launch and after the
  // table's end (the table covers the response's tail)
  function automatic real at(ref real p[$], input real dt, input real t);
    real x = t / dt;
    int i = $rtoi($floor(x));
    real f = x - i;
    if (i < 0 || i >= p.size()) return 0.0;
    if (i == p.size() - 1) return p[i];
    return p[i] + f * (p[i + 1] - p[i]);
  endfunction

  // the cursors at an instant ts after the launch: c[k] = p(ts + (k + j0) ui), k = 0 .. n-1
  function automatic void cursors(ref real p[$], input real dt, input real ui, input real ts,
                                  ref real c[$], ref int j0);
    int jmax;
    j0 = -$rtoi($floor(ts / ui));
    jmax = $rtoi($floor((p.size() * dt - ts) / ui));
    if (jmax - j0 + 1 > MAXTAPS) $fatal(1, "rx_model: pulse longer than %0d UI", MAXTAPS);
    c = {};
    for (int j = j0; j <= jmax; j++) c.push_back(at(p, dt, ts + j * ui));
  endfunction

  // the FIR: v_n = sum_j s_(n-j) c_j
  function automatic real fir(ref real c[$], input int j0, input int n);
    real v = 0.0;
    foreach (c[k]) v += rxm_prbs7::sym(n - (k + j0)) * c[k];
    return v;
  endfunction

endpackage
