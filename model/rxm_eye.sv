// rxm_eye: the eye at sp-sn, by the architecture's definition ("Eye definition"), the same as the
// transistor lane bench's (its conditional_eye and eye_width).
//
// For bit n with previous bit b(n-1), the sample at its half's instant is
//   v_n = vlin tanh(sum_j s_(n-j) c_j / vlin) + kick_diff (sP + sM)_(n-1) / 2
// (c_j the cursors of the chain's pulse at sp-sn; the kick is what the other half's pair left
// when it decided bit n-1: sP, sM = +-1 its slicers' decisions on v_(n-1) against the thresholds
// +h1t and -h1t of the decided tap, the code whose h1 is nearest the pulse's, as in the run).
// Eye height = min over b(n-1) in {0, 1} of (lowest v among 1s - highest v among 0s), over two
// PRBS7 periods so that every bit is seen by both halves. Eye width = the span of offsets about
// the instants, applied to both halves together, over which the height stays > 0.
// The eye centre: first the phase of the largest opening with h1 cancelled by the DFE,
//   metric(t) = 2 (q(t) - sum_(j != 0, 1) |q(t + j ui)|),
// then the middle of the conditional eye's open span about that phase.
package rxm_eye;

  localparam real STEP = 2e-12;                 // offset step of the eye scans (the bench's)
  localparam int NBITS = 2 * rxm_prbs7::PERIOD;

  function automatic real metric(ref real q[$], input real dt, input real ui, input real t);
    real c[$];
    int j0;
    real m;
    rxm_channel::cursors(q, dt, ui, t, c, j0);
    m = c[-j0];
    foreach (c[k]) if (k + j0 != 0 && k + j0 != 1) m -= (c[k] < 0) ? -c[k] : c[k];
    return 2 * m;
  endfunction

  // height at the two halves' instants te (even bits) and to (odd bits); h1_add moves cursor 1,
  // h1t is the decided tap's h1 (the pair's thresholds +-h1t); one PRBS7 period runs in first
  function automatic real height(ref real q[$], input real dt, input real ui, input real te,
                                 input real to, input real h1_add, input real kick, input real h1t);
    real ce[$], co[$];
    int je, jo;
    real lo1[2], hi0[2], h, k = 0.0;
    rxm_channel::cursors(q, dt, ui, te, ce, je);
    rxm_channel::cursors(q, dt, ui, to, co, jo);
    ce[1 - je] += h1_add;
    co[1 - jo] += h1_add;
    lo1 = '{1e9, 1e9};
    hi0 = '{-1e9, -1e9};
    for (int n = -rxm_prbs7::PERIOD; n < NBITS; n++) begin
      real y = (n % 2 == 0) ? rxm_channel::fir(ce, je, n) : rxm_channel::fir(co, jo, n);
      real v = rxm_ctle::compress(y) + k;
      int cond = int'(rxm_prbs7::b(n - 1));
      if (n >= 0) begin
        if (rxm_prbs7::b(n)) begin if (v < lo1[cond]) lo1[cond] = v; end
        else begin if (v > hi0[cond]) hi0[cond] = v; end
      end
      k = kick * ((v > h1t ? 0.5 : -0.5) + (v > -h1t ? 0.5 : -0.5));
    end
    h = lo1[0] - hi0[0];
    if (lo1[1] - hi0[1] < h) h = lo1[1] - hi0[1];
    return h;
  endfunction

  // width (s) and middle (s, an offset) of the open span about offset 0, scanned over +-ui (the
  // transistor bench's span: a half-UI scan cut an eye whose centre sat off the instant, the
  // review of the drawn pair, DP-7)
  function automatic void width(ref real q[$], input real dt, input real ui, input real te,
                                input real to, input real h1_add, input real kick, input real h1t,
                                output real w, output real mid);
    int n = $rtoi(ui / STEP);
    int lo, hi;
    w = 0.0;
    mid = 0.0;
    if (height(q, dt, ui, te, to, h1_add, kick, h1t) <= 0) return;
    lo = 0;
    while (lo > -n && height(q, dt, ui, te + (lo - 1) * STEP, to + (lo - 1) * STEP, h1_add, kick, h1t) > 0)
      lo--;
    hi = 0;
    while (hi < n && height(q, dt, ui, te + (hi + 1) * STEP, to + (hi + 1) * STEP, h1_add, kick, h1t) > 0)
      hi++;
    w = (hi - lo) * STEP;
    mid = (hi + lo) * STEP / 2;
  endfunction

  // the eye centre after the launch (s); 0 if no phase opens the eye
  function automatic real centre(ref real q[$], input real dt, input real ui, input real kick);
    real best = -1e9, tb = 0.0, w, mid;
    for (real t = 0.0; t < q.size() * dt - 4 * ui; t += STEP) begin
      real m = metric(q, dt, ui, t);
      if (m > best) begin best = m; tb = t; end
    end
    width(q, dt, ui, tb, tb, 0.0, kick, rxm_slicer::h1_of_code(rxm_slicer::code_nearest(
          rxm_channel::at(q, dt, tb + ui))), w, mid);
    return tb + mid;
  endfunction

endpackage
