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
// over the whole line: ln BER_v is linear between the points of its phase grid (as ln_at reads
// it) and constant beyond the grid's ends, so the integral is a sum of closed forms, one a grid
// interval and one each end, with no tail cut off (a sum stopped at +-6 rj lost every rate below
// about 1e-9). Everything is summed as logarithms, so rates far below 1e-300 still come out as
// numbers.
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

  // ln Q(x) + x^2/2 for x >= 0: the same erfcc less its Gaussian factor, so that the factor can be
  // cancelled by hand where a tail meets a steep ln BER_v
  function automatic real ln_qr(real x);
    real az = x / 1.4142135623730951;
    real t = 1.0 / (1.0 + 0.5 * az);
    return $ln(t) - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 +
        t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 +
        t * (-0.82215223 + t * 0.17087277)))))))) - 0.6931471805599453;
  endfunction

  // ln(1 - exp(d)), d < 0 (a series where 1 - exp(d) would cancel)
  function automatic real ln1m_exp(real d);
    if (d > -1e-5) return $ln(-d * (1.0 + d / 2));
    return $ln(1.0 - $exp(d));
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

  localparam real LN_FLOOR = -1e7;              // ln BER_v below this counts as this (1e-4342945)

  // ln of integral_(x0)^(x1) exp(y) N(x; 0, s) dx, y linear from y0 at x0 to y1 at x1. With
  // X0 = x0/s, H = (x1 - x0)/s and G = (y1 - y0)/H - X0 (the slope of ln(exp(y) N) at x0, times s):
  //   = exp(y0 - X0^2/2 + G^2/2) (Q(G - H) - Q(G))
  // taken where no two large terms cancel: for G >= H (rising across the interval) and G <= 0
  // (falling) both Q on their tails, their Gaussian factors cancelled by hand (ln_qr); between, as
  // it stands.
  function automatic real ln_piece(real y0, real y1, real x0, real x1, real s);
    real X0 = x0 / s, H = (x1 - x0) / s;
    real G = (y1 - y0) / H - X0;
    if (G >= H)
      return y1 - (X0 + H) * (X0 + H) / 2 + ln_qr(G - H)
             + ln1m_exp(-H * (G - H / 2) + ln_qr(G) - ln_qr(G - H));
    if (G <= 0)
      return y0 - X0 * X0 / 2 + ln_qr(-G) + ln1m_exp(-H * (H / 2 - G) + ln_qr(H - G) - ln_qr(-G));
    return y0 - X0 * X0 / 2 + G * G / 2 + $ln(1.0 - $exp(ln_q(H - G)) - $exp(ln_q(G)));
  endfunction

  // ln of integral exp(ln_at(lb, n, c + x)) N(x; 0, s) dx over the whole line: each grid interval
  // in closed form, and beyond each end the end value times the Gaussian's tail
  function automatic real ln_smooth(ref real lb[$], input int n, input real c, input real s);
    int last = lb.size() - 1;
    real acc, y0, y1;
    y0 = (lb[0] < LN_FLOOR) ? LN_FLOOR : lb[0];
    acc = y0 + ln_q((c + n * STEP) / s);         // x below the grid's first point, -n STEP - c
    for (int i = 0; i < last; i++) begin
      y1 = (lb[i + 1] < LN_FLOOR) ? LN_FLOOR : lb[i + 1];
      acc = lse(acc, ln_piece(y0, y1, (i - n) * STEP - c, (i + 1 - n) * STEP - c, s));
      y0 = y1;
    end
    return lse(acc, y0 + ln_q(((last - n) * STEP - c) / s));
  endfunction

  // log10 BER at offset tau with dual-Dirac DJ (peak to peak) and RJ (rms); RJ 0 leaves the two
  // Diracs alone
  function automatic real log10_ber(ref real lb[$], input int n, input real tau, input real dj,
                                    input real rj);
    real acc = -1e308;
    for (int side = -1; side <= 1; side += 2)
      acc = lse(acc, $ln(0.5) + ((rj > 0) ? ln_smooth(lb, n, tau + side * dj / 2, rj)
                                          : ln_at(lb, n, tau + side * dj / 2)));
    return acc / LN10;
  endfunction

endpackage
