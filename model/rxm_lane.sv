// rxm_lane: the analogue chain from the far-end driver to sp-sn, as the slicers see it.
//
//   driver PRBS7 -> channel FIR (chan14_pulse or chan18_pulse) -> rx_term (zero) -> CTLE -> sp-sn
//
// The chain's pulse at sp-sn is q = H_ctle * p (rxm_ctle.filter, linear); bit n of a half is read
// at that half's instant t_h after its launch:
//   v_n = vlin tanh(g_term(zero) a sum_j s_(n-j) q(t_h + j ui) / vlin) + offset_ctle
// (a: the case's drive, the far-end swing against the contract's 800 mVppd; 1 unless +drive)
// The instants: the eye centre (rxm_eye.centre, on the chain's own pulse at sp-sn) plus the case's
// phase offset, each half moved by half the difference of its clock's delay to the pair's pins
// (ckb_delay - ck_delay), as the bench centres the midpoint of the two halves on the eye centre.
// The slicer's aperture moves both halves alike and is taken up by that placement. At time 0 the
// centre is that of the eye against an ideal calibration's thresholds (rxm_eye.ideal), where the
// logic calibrates and trains; place() then moves the run's channel's centre to the middle of the
// span where the eye against the trained thresholds is open, as the lane bench places its clocks
// (the architecture, Eye definition), and takes the eye figures there.
package rxm_lane;

  real ui_, dt_;
  real p14_[$], p18_[$], q14_[$], q18_[$], fe_[$];
  real q_[$];                    // the pulse at sp-sn of the channel that drives the run
  int chan_ = 14;                // the channel that drives the run
  real centre14_, centre18_;     // eye centres after the launch (s)
  real phase_ = 0.0;             // +phase_ps: the case's sampling phase offset (s)
  real skew_ = 0.0;              // ckb_delay - ck_delay
  real t_[2];                    // the halves' instants after the launch: 0 even, 1 odd
  real h1_add_ = 0.0;            // +h1 at time 0: what moves cursor 1 to the forced value (figures)
  real drive_ = 1.0;             // +drive at time 0: the figures' pulses are scaled by it
  bit h1_forced_ = 0;
  real ce_[$], co_[$];           // cursors of the run's pulse at the halves' instants
  int je_, jo_;
  real kick_ = 0.0;

  // figures of the analysis at time 0; eye_h_, eye_w_ and sub_ again at the trained thresholds
  // after place()
  real h1_, eye_h_, eye_w_, fe_err_;
  real sub_[2];                  // the sub-eye openings after a 0 and after a 1 (no threshold)
  real h1t_;                     // the ideal tap's h1: the tap code nearest h1, (P - M)/2
  real h1_other_, eye_h_other_, eye_w_other_;   // the other channel's, at its own eye centre

  function automatic real centre();
    return (chan_ == 18) ? centre18_ : centre14_;
  endfunction

  // a pulse scaled by the drive (the figures' copy; the run scales its sum, sp_sn)
  function automatic void scaled(ref real q[$], input real a, ref real qa[$]);
    qa = {};
    foreach (q[i]) qa.push_back(a * q[i]);
  endfunction

  function automatic void init(int chan, real phase, bit h1_forced, real h1_value, real drive);
    real w, mid, h1t, peak = 0.0, err = 0.0;
    real qa[$], qo[$];
    real thr[4];
    chan_ = chan;
    ui_ = rxm_params::p("ui");
    dt_ = rxm_params::p("dt");
    if (ui_ < 4.999e-10 || ui_ > 5.001e-10)
      $fatal(1, "rx_model: ui %g s, but the lane runs at 2 Gb/s (5e-10 s)", ui_);
    if (dt_ <= 0 || dt_ > ui_ / 4) $fatal(1, "rx_model: dt %g s is not a step of the UI", dt_);
    rxm_params::response("chan14_pulse", p14_);
    rxm_params::response("chan18_pulse", p18_);
    rxm_params::response("fe_pulse", fe_);
    rxm_ctle::filter(p14_, dt_, q14_);
    rxm_ctle::filter(p18_, dt_, q18_);
    if (chan_ == 18) begin
      q_ = q18_;
      rxm_term::init(p18_, dt_, ui_, rxm_params::p("zero_residual"));
    end else begin
      q_ = q14_;
      rxm_term::init(p14_, dt_, ui_, rxm_params::p("zero_residual"));
    end
    kick_ = rxm_slicer::kick_diff();
    skew_ = rxm_params::p("ckb_delay") - rxm_params::p("ck_delay");
    phase_ = phase;

    // the check of the chain: the model's pulse at sp-sn against the measured fe_pulse
    foreach (fe_[i]) if (fe_[i] > peak) peak = fe_[i];
    for (int i = 0; i < fe_.size() && i < q14_.size(); i++) begin
      real e = q14_[i] - fe_[i];
      if (e < 0) e = -e;
      if (e > err) err = e;
    end
    if (peak <= 0) $fatal(1, "rx_model: fe_pulse has no positive peak");
    fe_err_ = 100.0 * err / peak;

    centre14_ = rxm_eye::centre(q14_, dt_, ui_, kick_);
    centre18_ = rxm_eye::centre(q18_, dt_, ui_, kick_);
    t_[0] = centre() + phase_ - skew_ / 2;
    t_[1] = centre() + phase_ + skew_ / 2;
    rxm_channel::cursors(q_, dt_, ui_, t_[0], ce_, je_);
    rxm_channel::cursors(q_, dt_, ui_, t_[1], co_, jo_);
    // the figures at the case's drive (the eye centre stays the full swing's: the clocks are placed
    // for the lane, not for the case)
    drive_ = drive;
    scaled(q_, drive, qa);
    // h1 at the eye centre; +h1 forces cursor 1 of both halves to the case's value
    h1_ = rxm_channel::at(qa, dt_, centre() + ui_);
    h1_forced_ = h1_forced;
    if (h1_forced) begin
      h1_add_ = h1_value - h1_;
      h1_ = h1_value;
    end
    h1t_ = rxm_slicer::h1_of_code(rxm_slicer::code_nearest(h1_));
    rxm_eye::ideal(h1t_, thr);
    eye_h_ = 2 * rxm_eye::margin(qa, dt_, ui_, t_[0], t_[1], h1_add_, kick_, thr, sub_);
    rxm_eye::width(qa, dt_, ui_, t_[0], t_[1], h1_add_, kick_, thr, w, mid);
    eye_w_ = w / ui_;
    // the other channel, for the error-rate estimate and its diagnosis (no case knob applies)
    if (chan_ == 18) begin
      scaled(q14_, drive, qo);
      h1_other_ = rxm_channel::at(qo, dt_, centre14_ + ui_);
      h1t = rxm_slicer::h1_of_code(rxm_slicer::code_nearest(h1_other_));
      rxm_eye::ideal(h1t, thr);
      eye_h_other_ = rxm_eye::height(qo, dt_, ui_, centre14_ + phase_ - skew_ / 2,
                                     centre14_ + phase_ + skew_ / 2, 0.0, kick_, thr);
      rxm_eye::width(qo, dt_, ui_, centre14_ + phase_ - skew_ / 2, centre14_ + phase_ + skew_ / 2,
                     0.0, kick_, thr, w, mid);
    end else begin
      scaled(q18_, drive, qo);
      h1_other_ = rxm_channel::at(qo, dt_, centre18_ + ui_);
      h1t = rxm_slicer::h1_of_code(rxm_slicer::code_nearest(h1_other_));
      rxm_eye::ideal(h1t, thr);
      eye_h_other_ = rxm_eye::height(qo, dt_, ui_, centre18_ + phase_ - skew_ / 2,
                                     centre18_ + phase_ + skew_ / 2, 0.0, kick_, thr);
      rxm_eye::width(qo, dt_, ui_, centre18_ + phase_ - skew_ / 2, centre18_ + phase_ + skew_ / 2,
                     0.0, kick_, thr, w, mid);
    end
    eye_w_other_ = w / ui_;
  endfunction

  // the run's channel's eye against the slicers' thresholds thr (even P, even M, odd P, odd M: the
  // trained codes'), and its centre moved to the middle of the span where that eye is open (the
  // architecture, Eye definition): the instants, the run's cursors, eye_h_, eye_w_ and sub_ follow.
  // A closed eye leaves the centre where it was and gives its height (zero or less) there.
  function automatic void place(input real thr[4]);
    real w, mid;
    real qa[$];
    scaled(q_, drive_, qa);
    rxm_eye::width(qa, dt_, ui_, t_[0], t_[1], h1_add_, kick_, thr, w, mid);
    if (chan_ == 18) centre18_ += mid; else centre14_ += mid;
    t_[0] = centre() + phase_ - skew_ / 2;
    t_[1] = centre() + phase_ + skew_ / 2;
    rxm_channel::cursors(q_, dt_, ui_, t_[0], ce_, je_);
    rxm_channel::cursors(q_, dt_, ui_, t_[1], co_, jo_);
    eye_h_ = 2 * rxm_eye::margin(qa, dt_, ui_, t_[0], t_[1], h1_add_, kick_, thr, sub_);
    rxm_eye::width(qa, dt_, ui_, t_[0], t_[1], h1_add_, kick_, thr, w, mid);
    eye_w_ = w / ui_;
  endfunction

  // the DFE loop: dmux settled within a UI of the sample (counted while the input is not zeroed)
  int loop_misses_ = 0;
  real t_loop_max_ = 0.0;
  function automatic void loop_check(real t_loop, int n);
    if (t_loop > t_loop_max_) t_loop_max_ = t_loop;
    if (t_loop >= ui_) begin
      loop_misses_++;
      if (loop_misses_ <= 10)
        $display("rx_model: ASSERTION: DFE loop of bit %0d takes %.1f ps, more than a UI", n,
                 t_loop * 1e12);
    end
  endfunction

  // noiseless sp-sn at bit n's instant in half h (0 even, 1 odd), without the kick; the case's
  // knobs: drive scales the far-end swing, h1_forced puts h1 in cursor 1 (at any drive), ctle_off
  // adds to the CTLE's offset
  function automatic real sp_sn(int n, int h, logic zero, bit h1_forced, real h1, real ctle_off,
                                real drive);
    real y;
    if (h == 0) begin
      y = drive * rxm_channel::fir(ce_, je_, n);
      if (h1_forced) y += (h1 - drive * ce_[1 - je_]) * rxm_prbs7::sym(n - 1);
    end else begin
      y = drive * rxm_channel::fir(co_, jo_, n);
      if (h1_forced) y += (h1 - drive * co_[1 - jo_]) * rxm_prbs7::sym(n - 1);
    end
    return rxm_ctle::out(rxm_term::gain(zero) * y) + ctle_off;
  endfunction

endpackage
