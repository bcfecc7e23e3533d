// rxm_ber: statistical error rate at sp-sn, and its bathtub against the sampling phase.
//
// Voltage: for a sampling offset tau, the cursors c_j(tau) of the chain's pulse. Bits independent
// and equiprobable: the ISI of every cursor but the main one and h1 has the distribution
//   f = conv over j != 0, 1 of (delta(x - c_j) + delta(x + c_j)) / 2     (bins of 0.05 mV)
// For the two values of the bit s0 and of the previous bit s1 (which picks the P or M slicer, the
// DFE cancelling h1 by the tap of the trained code):
//   v = vlin tanh((c_0 s0 + c_1 s1 + x) / vlin) + offset_ctle + kick_diff s1
//   BER_v(tau) = 1/4 sum_(s0,s1) sum_x f(x) Q(s0 (v - thr(s1)) / sigma),
//   sigma^2 = slicer_noise^2 + ctle_noise^2
// averaged over the two halves (each at its own instant, with its own slicers' thresholds).
// Jitter, dual-Dirac (the class notes "Jitter in High-Speed I/O"): the sampling instant moves by
// +-DJ/2 with weight 1/2 each plus Gaussian RJ of rms rj:
//   BER(tau) = 1/2 sum_(+-) integral BER_v(tau +- DJ/2 + x) N(x; 0, rj) dx
// Everything is summed as logarithms, so rates far below 1e-300 still come out as numbers.
package rxm_ber;

  localparam real BIN = 5e-5;
  localparam int NBIN = 40001;                  // +-1 V of ISI
  localparam real STEP = 2e-12;                 // phase grid of BER_v
  localparam real LN10 = 2.302585092994046;

  real pdf_[NBIN], old_[NBIN], lnp_[NBIN], term_[NBIN];

  // ln Q(x), Q the Gaussian tail; erfc in the form of Numerical Recipes' erfcc (fractional error
  // below 1.2e-7 everywhere), whose logarithm is taken term by term so that no tail underflows
  function automatic real ln_q(real x);
    real z = x / 1.4142135623730951;
    real az = (z < 0) ? -z : z;
    real t = 1.0 / (1.0 + 0.5 * az);
    real ln_erfc = $ln(t) - az * az - 1.26551223 + t * (1.00002368 + t * (0.37409196 +
        t * (0.09678418 + t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 +
        t * (1.48851587 + t * (-0.82215223 + t * 0.17087277))))))));
    if (z < 0) return $ln(1.0 - 0.5 * $exp(ln_erfc));      // Q = 1 - erfc(|z|)/2
    return ln_erfc - 0.6931471805599453;                    // Q = erfc(z)/2
  endfunction

  // ln(exp(a) + exp(b))
  function automatic real lse(real a, real b);
    if (a < b) begin real t = a; a = b; b = t; end
    if (b < -1e300) return a;
    return a + $ln(1.0 + $exp(b - a));
  endfunction

  // ln BER_v of one half at instant ts (after the launch), thresholds thr_p, thr_m
  function automatic real ln_ber_half(ref real q[$], input real dt, input real ui, input real ts,
                                      input real h1_add, input real thr_p, input real thr_m,
                                      input real sigma, input real kick, input real gain);
    real c[$];
    int j0, lo, hi, mid;
    real acc = -1e308;
    rxm_channel::cursors(q, dt, ui, ts, c, j0);
    c[1 - j0] += h1_add;
    mid = NBIN / 2;
    for (int i = 0; i < NBIN; i++) pdf_[i] = 0.0;
    pdf_[mid] = 1.0;
    lo = mid; hi = mid;
    foreach (c[k]) begin
      int j = k + j0;
      int d = $rtoi((c[k] < 0 ? -c[k] : c[k]) * gain / BIN + 0.5);
      if (j == 0 || j == 1 || d == 0) continue;
      if (lo - d < 0 || hi + d >= NBIN) $fatal(1, "rx_model: ISI beyond +-1 V in the BER estimate");
      for (int i = lo; i <= hi; i++) old_[i] = pdf_[i];
      for (int i = lo - d; i <= hi + d; i++) pdf_[i] = 0.0;
      for (int i = lo; i <= hi; i++) begin
        pdf_[i - d] += 0.5 * old_[i];
        pdf_[i + d] += 0.5 * old_[i];
      end
      lo -= d; hi += d;
    end
    for (int i = lo; i <= hi; i++) lnp_[i] = (pdf_[i] > 0.0) ? $ln(pdf_[i]) : -1e308;
    for (int s0 = -1; s0 <= 1; s0 += 2)
      for (int s1 = -1; s1 <= 1; s1 += 2) begin
        real thr = (s1 > 0) ? thr_p : thr_m;
        real top = -1e308, sum = 0.0;
        // the terms ln f(x) + ln Q(margin / sigma), then their log-sum about the largest
        for (int i = lo; i <= hi; i++) begin
          real y, v;
          if (pdf_[i] <= 0.0) begin term_[i] = -1e308; continue; end
          y = gain * (c[-j0] * s0 + c[1 - j0] * s1) + (i - mid) * BIN;
          v = rxm_ctle::out(y) + kick * s1;
          term_[i] = lnp_[i] + ln_q(s0 * (v - thr) / sigma);
          if (term_[i] > top) top = term_[i];
        end
        for (int i = lo; i <= hi; i++) if (term_[i] > top - 700.0) sum += $exp(term_[i] - top);
        acc = lse(acc, top + $ln(sum));
      end
    return acc - $ln(4.0);
  endfunction

  // ln BER_v on the phase grid about the two halves' instants (te, to), averaged over the halves
  function automatic void ln_ber_v(ref real q[$], input real dt, input real ui, input real te,
                                   input real to, input real h1_add, input real thr[4],
                                   input real sigma, input real kick, input int n, ref real lb[$]);
    lb = {};
    for (int i = -n; i <= n; i++) begin
      real le = ln_ber_half(q, dt, ui, te + i * STEP, h1_add, thr[0], thr[1], sigma, kick, 1.0);
      real lo = ln_ber_half(q, dt, ui, to + i * STEP, h1_add, thr[2], thr[3], sigma, kick, 1.0);
      lb.push_back(lse(le, lo) - $ln(2.0));
    end
  endfunction

  // ln BER_v at offset x from the grid's middle, by linear interpolation (clamped at the ends)
  function automatic real ln_at(ref real lb[$], input int n, input real x);
    real f = x / STEP + n;
    int i = $rtoi($floor(f));
    if (i < 0) return lb[0];
    if (i >= lb.size() - 1) return lb[lb.size() - 1];
    return lb[i] + (f - i) * (lb[i + 1] - lb[i]);
  endfunction

  // log10 BER at offset tau with dual-Dirac DJ (peak to peak) and RJ (rms)
  function automatic real log10_ber(ref real lb[$], input int n, input real tau, input real dj,
                                    input real rj);
    real acc = -1e308;
    for (int side = -1; side <= 1; side += 2)
      for (int k = -24; k <= 24; k++) begin              // +-6 rj in quarter steps
        real x = k * rj / 4;
        real w = $exp(-0.5 * (k / 4.0) * (k / 4.0)) / (4.0 * 2.5066282746310002);
        acc = lse(acc, $ln(0.5 * w) + ln_at(lb, n, tau + side * dj / 2 + x));
      end
    return acc / LN10;
  endfunction

endpackage
