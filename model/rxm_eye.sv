// rxm_eye: the eye at sp-sn, by the architecture's definition ("Eye definition"), the same as the
// transistor lane bench's (benches/lane.py: slicer_thresholds, conditional_eye, eye_width, sub_eyes).
//
// For bit n with previous bit b(n-1), the sample at its half's instant is
//   v_n = vlin tanh(sum_j s_(n-j) c_j / vlin) + offset_ctle + kick_diff (sP + sM)_(n-1) / 2
// (c_j the cursors of the chain's pulse at sp-sn; the kick is what the other half's pair left
// when it decided bit n-1: sP, sM = +-1 its slicers' decisions on v_(n-1) against their thresholds).
// b(n-1) selects the slicer that decides bit n, and so its threshold thr: the P slicer's
// (+h1 + its residual offset) after a 1, the M slicer's (-h1 + its residual offset) after a 0.
//   margin_n = v_n - thr for a 1 sent, thr - v_n for a 0 sent
//   eye height = 2 x the least margin over every bit of two PRBS7 periods (so that every bit is
//                seen by both halves), both previous bits and both halves
//   eye width  = the span of offsets about the instants, applied to both halves together, over
//                which the least margin stays > 0 (scanned over +-ui, DP-7)
//   sub-eye    = for each previous bit, the lowest v among 1s less the highest v among 0s, with
//                no threshold (printed beside the eye; LB-2: it reads open where the lane errs)
// thr[4]: the even pair's P and M, then the odd pair's P and M thresholds (V), as report_ber's.
// The eye centre: first the phase of the largest opening with h1 cancelled by the DFE,
//   metric(t) = 2 (q(t) - sum_(j != 0, 1) |q(t + j ui)|),
// then the middle of the threshold-referenced open span about that phase, the thresholds those of
// an ideal calibration (ideal()); after training the lane places it again at the trained
// thresholds (rxm_lane::place).
package rxm_eye;

  localparam real STEP = 2e-12;                 // offset step of the eye scans (the bench's)
  localparam int NBITS = 2 * rxm_prbs7::PERIOD;
  localparam int EP = 0, EM = 1, OP = 2, OM = 3;

  function automatic real metric(ref real q[$], input real dt, input real ui, input real t);
    real c[$];
    int j0;
    real m;
    rxm_channel::cursors(q, dt, ui, t, c, j0);
    m = c[-j0];
    foreach (c[k]) if (k + j0 != 0 && k + j0 != 1) m -= (c[k] < 0) ? -c[k] : c[k];
    return 2 * m;
  endfunction

  // the thresholds of an ideal calibration and tap: +-h1t about the CTLE's offset (each slicer's
  // trim cancelling the offset it sees with the input zeroed), before any code is trained
  function automatic void ideal(input real h1t, output real thr[4]);
    real off = rxm_ctle::offset();
    thr = '{off + h1t, off - h1t, off + h1t, off - h1t};
  endfunction

  // the least margin (V) at the two halves' instants te (even bits) and to (odd bits); h1_add moves
  // cursor 1; sub: the sub-eye opening after a 0 and after a 1 (V); one PRBS7 period runs in first
  function automatic real margin(ref real q[$], input real dt, input real ui, input real te,
                                 input real to, input real h1_add, input real kick,
                                 input real thr[4], output real sub[2]);
    real ce[$], co[$];
    int je, jo;
    real lo1[2], hi0[2], least = 1e9, k = 0.0;
    rxm_channel::cursors(q, dt, ui, te, ce, je);
    rxm_channel::cursors(q, dt, ui, to, co, jo);
    ce[1 - je] += h1_add;
    co[1 - jo] += h1_add;
    lo1 = '{1e9, 1e9};
    hi0 = '{-1e9, -1e9};
    for (int n = -rxm_prbs7::PERIOD; n < NBITS; n++) begin
      int h = (n % 2 == 0) ? 0 : 1;                     // 0 even half, 1 odd half
      real y = (h == 0) ? rxm_channel::fir(ce, je, n) : rxm_channel::fir(co, jo, n);
      real v = rxm_ctle::out(y) + k;
      int prev = int'(rxm_prbs7::b(n - 1));
      real t = thr[2 * h + (prev != 0 ? 0 : 1)];        // P after a 1, M after a 0
      if (n >= 0) begin
        real m = rxm_prbs7::b(n) ? v - t : t - v;
        if (m < least) least = m;
        if (rxm_prbs7::b(n)) begin if (v < lo1[prev]) lo1[prev] = v; end
        else begin if (v > hi0[prev]) hi0[prev] = v; end
      end
      // the kick this half's pair leaves on the next bit: both its slicers' decisions on v
      k = kick * ((v > thr[2 * h] ? 0.5 : -0.5) + (v > thr[2 * h + 1] ? 0.5 : -0.5));
    end
    sub[0] = lo1[0] - hi0[0];
    sub[1] = lo1[1] - hi0[1];
    return least;
  endfunction

  // eye height (V): twice the least margin
  function automatic real height(ref real q[$], input real dt, input real ui, input real te,
                                 input real to, input real h1_add, input real kick,
                                 input real thr[4]);
    real sub[2];
    return 2 * margin(q, dt, ui, te, to, h1_add, kick, thr, sub);
  endfunction

  // width (s) and middle (s, an offset) of the span about offset 0 where the least margin stays
  // > 0, scanned over +-ui (the transistor bench's span: a half-UI scan cut an eye whose centre
  // sat off the instant, the review of the drawn pair, DP-7)
  function automatic void width(ref real q[$], input real dt, input real ui, input real te,
                                input real to, input real h1_add, input real kick,
                                input real thr[4], output real w, output real mid);
    int n = $rtoi(ui / STEP);
    int lo, hi;
    w = 0.0;
    mid = 0.0;
    if (height(q, dt, ui, te, to, h1_add, kick, thr) <= 0) return;
    lo = 0;
    while (lo > -n && height(q, dt, ui, te + (lo - 1) * STEP, to + (lo - 1) * STEP, h1_add, kick, thr) > 0)
      lo--;
    hi = 0;
    while (hi < n && height(q, dt, ui, te + (hi + 1) * STEP, to + (hi + 1) * STEP, h1_add, kick, thr) > 0)
      hi++;
    w = (hi - lo) * STEP;
    mid = (hi + lo) * STEP / 2;
  endfunction

  // the eye centre after the launch (s), at the thresholds of an ideal calibration and the tap code
  // nearest the pulse's h1 there; the metric's phase if no span opens there
  function automatic real centre(ref real q[$], input real dt, input real ui, input real kick);
    real best = -1e9, tb = 0.0, w, mid;
    real thr[4];
    for (real t = 0.0; t < q.size() * dt - 4 * ui; t += STEP) begin
      real m = metric(q, dt, ui, t);
      if (m > best) begin best = m; tb = t; end
    end
    ideal(rxm_slicer::h1_of_code(rxm_slicer::code_nearest(rxm_channel::at(q, dt, tb + ui))), thr);
    width(q, dt, ui, tb, tb, 0.0, kick, thr, w, mid);
    return tb + mid;
  endfunction

endpackage
