// rx_model: real-number model of the rx2g analogue lane (the architecture, "Model"), for Verilator.
//
// The pins are those the transistor lane presents to rx_core (the contracts page, "Ports"):
// inputs zero, tapt[15:1], trim_ep/em/op/om[5:0]; outputs ck250, de[3:0], dodd[3:0].
//
//   far-end PRBS7 -> channel -> rx_term -> CTLE -> sp-sn -> even pair (ck)  -> d_e -> deser (shift ckb, load ck)  -> de
//                                                    \-> odd pair  (ckb) -> d_o -> deser (shift ck,  load ckb) -> dodd
// Each block is its equations, one file each: rxm_channel, rxm_term, rxm_ctle (with rxm_lane, the
// chain to sp-sn and the sampling instants), rxm_slicer and rxm_specpair, rxm_deser4, rxm_div4,
// rxm_clocks; rxm_eye (eye and its centre) and rxm_ber (statistical error rate) analyse it.
// Bit order: w8 = {dodd3, de3, ..., dodd0, de0}, bit 0 oldest, for rx_core to capture on ck250
// falling (the contracts page, "Timing of the retimed decisions").
//
// Plusargs:
//   +params=FILE     the parameter file (required; every key of the contract, else the model stops)
//   +channel=14|18   the channel that drives the run (default 14)
//   +seed=N          seed of the slicers' and the CTLE's Gaussian noise (default 1)
//   +phase_ps=X      sampling phase offset from the eye centre, ps (default 0)
//   +offset_ep=V, +offset_em=V, +offset_op=V, +offset_om=V
//                    added to one slicer's threshold (even/odd half, P/M slicer), V
//   +ctle_offset=V   added to the CTLE's output offset at sp-sn (the file's ctle_offset), V
//   +tap_msb_dead    the tap code reaching the slicers loses bit 3: codes 8..15 act as 0..7
//   +h1=V            the pulse's first post-cursor at the sampling phase forced to V (0 or negative)
//   +drive=A         the far-end swing scaled by A (default 1): a smaller drive narrows the eye
//   +bathtub=FILE    report_ber() writes the bathtub (log10 error rate against phase) to FILE
// The case knobs are also variables of this module (off_ep, off_em, off_op, off_om, ctle_off,
// h1_forced and h1, tap_msb_dead, drive), which a bench running several cases in one binary may write
// through the hierarchy between cases; they act from the next sample on.
//
// Figures (`name = value`): at time 0 from the model's own analysis h1_mv, start_eye_centre_ps,
// start_eye_height_mv, start_eye_width_ui (the eye against an ideal calibration's thresholds, +-h1
// of the tap code nearest h1 about the CTLE's offset, where the logic trains), model_fe_pulse_error_pct,
// and the other channel's model_other_* (at the same ideal thresholds); from report_eye(), called by
// the bench after training, the eye against the trained thresholds and its centre (eye_centre_ps,
// model_instant_even_ps, model_instant_odd_ps, model_eye_height_mv, model_eye_width_ui, the sub-eye
// openings model_subeye_prev0_mv and model_subeye_prev1_mv, the thresholds model_eye_thr_ep_mv ..
// model_eye_thr_om_mv); from report_ber(), called by the bench after that, ber14_log10 and
// ber18_log10 with the tap code each used, noise_mv_rms, rj_ps_rms, dj_ps_pp, and the loop
// figures loop_misses, t_loop_max_ps (the run's slowest decision) and t_loop_eye_ps (resolve at
// the architecture's overdrive, eye/2 - 6 mV - one trim LSB).
//
// Jitter assumed in the error-rate estimate (dual-Dirac, the class notes "Jitter in High-Speed I/O"):
//   RJ 1 ps rms: the bench's clock sources are ideal, so RJ is the clock buffer chain's own thermal
//     jitter (a few hundred fs a stage over about six CMOS stages), rounded up to 1 ps. A system
//     clock's jitter is the system's and adds to it.
//   DJ 20 ps pp: each half's instant off the eye centre by up to 10 ps either way. The model
//     already places each half by its measured clock delay (ck_delay, ckb_delay); what that leaves
//     (the 2 ps steps of the eye scans, the spread of the aperture between a pair's slicers,
//     supply-coupled delay in the clock buffer) is taken as +-10 ps, inside the lane bench's
//     per-half phase-error goal of 0.05 UI. Data-dependent jitter is not in DJ: it is the ISI
//     distribution itself.
// Assertions: tapt a thermometer and no unknown code or control at each sample ($error); the DFE
// loop within a UI at every decision while the input is not zeroed (counted and reported).
module rx_model (
  input  logic        zero,
  input  logic [15:1] tapt,
  input  logic [5:0]  trim_ep,
  input  logic [5:0]  trim_em,
  input  logic [5:0]  trim_op,
  input  logic [5:0]  trim_om,
  output logic        ck250,
  output logic [3:0]  de,
  output logic [3:0]  dodd
);
  timeunit 1ps;
  timeprecision 1ps;

  localparam real RJ = 1e-12;       // rms, see the header
  localparam real DJ = 20e-12;      // peak to peak, see the header

  logic ck, ckb, ld_e, ld_o;
  logic d_e, d_o, dmux_e, dmux_o;
  real kick_e, kick_o;
  // the case knobs: set from the plusargs at time 0; a multi-case bench may write them between
  // cases through the hierarchy (u_model.off_ep = ...): they act from the next sample on
  real off_ep = 0.0, off_em = 0.0, off_op = 0.0, off_om = 0.0;   // V, added to one slicer's threshold
  real ctle_off = 0.0;        // V, added to the CTLE's offset at sp-sn
  bit h1_forced = 0;          // cursor 1 forced to h1 (V)
  real h1 = 0.0;
  bit tap_msb_dead = 0;
  real drive = 1.0;           // the far-end swing, against the contract's 800 mVppd
  int channel = 14;
  int seed = 1;

  rxm_clocks u_clocks (.ck(ck), .ckb(ckb));
  rxm_div4 u_div4 (.ck(ck), .ck250(ck250), .ld_e(ld_e), .ld_o(ld_o));

  rxm_specpair #(.HALF(0)) u_even (
    .clk(ck), .selq(dmux_o), .tapt(tapt), .trimp(trim_ep), .trimm(trim_em), .zero(zero),
    .offset_p(off_ep), .offset_m(off_em), .tap_msb_dead(tap_msb_dead), .h1_forced(h1_forced),
    .h1(h1), .ctle_off(ctle_off), .drive(drive), .kick_in(kick_o), .d(d_e), .dmux(dmux_e),
    .kick_out(kick_e));
  rxm_specpair #(.HALF(1)) u_odd (
    .clk(ckb), .selq(dmux_e), .tapt(tapt), .trimp(trim_op), .trimm(trim_om), .zero(zero),
    .offset_p(off_op), .offset_m(off_om), .tap_msb_dead(tap_msb_dead), .h1_forced(h1_forced),
    .h1(h1), .ctle_off(ctle_off), .drive(drive), .kick_in(kick_e), .d(d_o), .dmux(dmux_o),
    .kick_out(kick_o));

  rxm_deser4 u_deser_e (.d(d_e), .ck_shift(ckb), .ck_load(ck), .ld(ld_e), .q(de));
  rxm_deser4 u_deser_o (.d(d_o), .ck_shift(ck), .ck_load(ckb), .ld(ld_o), .q(dodd));

  // no unknown on the outputs rx_core captures (a 4-state simulator's check; 2-state in Verilator)
  always @(negedge ck250)
    if ($isunknown({de, dodd})) $error("rx_model: unknown de %b or dodd %b at ck250 falling", de, dodd);

  initial begin
    string file;
    real phase_ps;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "rx_model: no +params=FILE given");
    rxm_params::load(file);
    void'($value$plusargs("channel=%d", channel));
    if (channel != 14 && channel != 18) $fatal(1, "rx_model: +channel=%0d: 14 or 18", channel);
    void'($value$plusargs("seed=%d", seed));
    off_ep = rxm_params::plus_real("offset_ep", 0.0);
    off_em = rxm_params::plus_real("offset_em", 0.0);
    off_op = rxm_params::plus_real("offset_op", 0.0);
    off_om = rxm_params::plus_real("offset_om", 0.0);
    ctle_off = rxm_params::plus_real("ctle_offset", 0.0);
    tap_msb_dead = $test$plusargs("tap_msb_dead") != 0;
    phase_ps = rxm_params::plus_real("phase_ps", 0.0);
    h1_forced = rxm_params::plus_given("h1");
    h1 = rxm_params::plus_real("h1", 0.0);
    drive = rxm_params::plus_real("drive", 1.0);
    if (drive <= 0.0) $fatal(1, "rx_model: +drive=%g: a positive scale", drive);
    rxm_ctle::init();
    rxm_slicer::init(seed);
    rxm_lane::init(channel, phase_ps * 1e-12, h1_forced, h1, drive);
    $display("model_corner = %s", rxm_params::s("corner"));     // a word: the file's corner
    $fdisplay(32'h8000_0002, "rx_model: parameters of corner %s (vdd %s V, %s C) from %s",
              rxm_params::s("corner"), rxm_params::s("vdd"), rxm_params::s("temp"), file);
    $display("model_channel_db = %0d", channel);
    $display("h1_mv = %.3f", rxm_lane::h1_ * 1e3);
    $display("start_eye_centre_ps = %.1f", rxm_lane::centre() * 1e12);
    $display("start_eye_height_mv = %.3f", rxm_lane::eye_h_ * 1e3);
    $display("start_eye_width_ui = %.4f", rxm_lane::eye_w_);
    $display("model_fe_pulse_error_pct = %.3f", rxm_lane::fe_err_);
    $display("model_other_channel_db = %0d", channel == 14 ? 18 : 14);
    $display("model_other_h1_mv = %.3f", rxm_lane::h1_other_ * 1e3);
    $display("model_other_eye_centre_ps = %.1f", (channel == 14 ? rxm_lane::centre18_ : rxm_lane::centre14_) * 1e12);
    $display("model_other_eye_height_mv = %.3f", rxm_lane::eye_h_other_ * 1e3);
    $display("model_other_eye_width_ui = %.4f", rxm_lane::eye_w_other_);
  end

  // The eye against the thresholds of the codes now applied (the trained ones; the architecture, Eye
  // definition): each slicer's +-h1 of the tap code plus its residual offset at its trim code, and a
  // case's offset on that slicer. The run's sampling instants move to the middle of the span where
  // that eye is open (rxm_lane::place), as the lane bench places its clocks on eye_centre_ps, so the
  // error rate and the run's errors that follow are taken there.
  task automatic report_eye();
    real thr[4];
    int code = rxm_slicer::tap_code(tapt);
    if (tap_msb_dead) code = code & 7;
    thr[0] = rxm_slicer::eye_threshold(rxm_slicer::P, trim_ep, code) + off_ep;
    thr[1] = rxm_slicer::eye_threshold(rxm_slicer::M, trim_em, code) + off_em;
    thr[2] = rxm_slicer::eye_threshold(rxm_slicer::P, trim_op, code) + off_op;
    thr[3] = rxm_slicer::eye_threshold(rxm_slicer::M, trim_om, code) + off_om;
    rxm_lane::place(thr);
    $display("eye_centre_ps = %.1f", rxm_lane::centre() * 1e12);
    $display("model_instant_even_ps = %.1f", rxm_lane::t_[0] * 1e12);
    $display("model_instant_odd_ps = %.1f", rxm_lane::t_[1] * 1e12);
    $display("model_eye_height_mv = %.3f", rxm_lane::eye_h_ * 1e3);
    $display("model_eye_width_ui = %.4f", rxm_lane::eye_w_);
    $display("model_subeye_prev0_mv = %.3f", rxm_lane::sub_[0] * 1e3);
    $display("model_subeye_prev1_mv = %.3f", rxm_lane::sub_[1] * 1e3);
    $display("model_eye_thr_ep_mv = %.3f", thr[0] * 1e3);
    $display("model_eye_thr_em_mv = %.3f", thr[1] * 1e3);
    $display("model_eye_thr_op_mv = %.3f", thr[2] * 1e3);
    $display("model_eye_thr_om_mv = %.3f", thr[3] * 1e3);
  endtask

  // The statistical error rate of both channels at the codes now applied (the trained ones), the
  // loop figures of the run, and the bathtub if +bathtub=FILE. The channel that drove the run uses
  // the tap code at tapt; the other channel the code whose h1 ((P - M)/2 of the tap tables) is
  // nearest that channel's own h1 at its eye centre, as training would centre it.
  task automatic report_ber();
    real sigma, h1_add, lb14[$], lb18[$], thr14[4], thr18[4], l14, l18, h1o, best;
    int code, code_o, n;
    string file;
    int fd;
    real q14[$], q18[$];
    sigma = $sqrt(rxm_slicer::noise() ** 2 + rxm_ctle::noise() ** 2);
    // both channels' pulses at the case's drive as it stands now (1 unless +drive)
    rxm_lane::scaled(rxm_lane::q14_, drive, q14);
    rxm_lane::scaled(rxm_lane::q18_, drive, q18);
    // a forced h1 (the case knob as it stands now) moves cursor 1 of the run's channel
    h1_add = 0.0;
    if (h1_forced)
      h1_add = h1 - ((channel == 18) ? rxm_channel::at(q18, rxm_lane::dt_, rxm_lane::centre() + rxm_lane::ui_)
                                     : rxm_channel::at(q14, rxm_lane::dt_, rxm_lane::centre() + rxm_lane::ui_));
    code = rxm_slicer::tap_code(tapt);
    if (tap_msb_dead) code = code & 7;
    h1o = (channel == 14) ? rxm_channel::at(q18, rxm_lane::dt_, rxm_lane::centre18_ + rxm_lane::ui_)
                          : rxm_channel::at(q14, rxm_lane::dt_, rxm_lane::centre14_ + rxm_lane::ui_);
    code_o = 0;
    best = 1e9;
    for (int k = 0; k < 16; k++) begin
      real e = (rxm_slicer::tap(rxm_slicer::P, k) - rxm_slicer::tap(rxm_slicer::M, k)) / 2 - h1o;
      if (e < 0) e = -e;
      if (e < best) begin best = e; code_o = k; end
    end
    begin
      int c14 = (channel == 14) ? code : code_o;
      int c18 = (channel == 18) ? code : code_o;
      thr14[0] = rxm_slicer::threshold(rxm_slicer::P, trim_ep, c14, off_ep);
      thr14[1] = rxm_slicer::threshold(rxm_slicer::M, trim_em, c14, off_em);
      thr14[2] = rxm_slicer::threshold(rxm_slicer::P, trim_op, c14, off_op);
      thr14[3] = rxm_slicer::threshold(rxm_slicer::M, trim_om, c14, off_om);
      thr18[0] = rxm_slicer::threshold(rxm_slicer::P, trim_ep, c18, off_ep);
      thr18[1] = rxm_slicer::threshold(rxm_slicer::M, trim_em, c18, off_em);
      thr18[2] = rxm_slicer::threshold(rxm_slicer::P, trim_op, c18, off_op);
      thr18[3] = rxm_slicer::threshold(rxm_slicer::M, trim_om, c18, off_om);
    end
    n = $rtoi((rxm_lane::ui_ / 2 + DJ / 2 + 7 * RJ) / rxm_ber::STEP) + 1;
    rxm_ber::ln_ber_v(q14, rxm_lane::dt_, rxm_lane::ui_,
                      rxm_lane::centre14_ + rxm_lane::phase_ - rxm_lane::skew_ / 2,
                      rxm_lane::centre14_ + rxm_lane::phase_ + rxm_lane::skew_ / 2,
                      channel == 14 ? h1_add : 0.0, thr14, sigma, rxm_lane::kick_, n, lb14);
    rxm_ber::ln_ber_v(q18, rxm_lane::dt_, rxm_lane::ui_,
                      rxm_lane::centre18_ + rxm_lane::phase_ - rxm_lane::skew_ / 2,
                      rxm_lane::centre18_ + rxm_lane::phase_ + rxm_lane::skew_ / 2,
                      channel == 18 ? h1_add : 0.0, thr18, sigma, rxm_lane::kick_, n, lb18);
    l14 = rxm_ber::log10_ber(lb14, n, 0.0, DJ, RJ);
    l18 = rxm_ber::log10_ber(lb18, n, 0.0, DJ, RJ);
    $display("ber14_log10 = %.2f", l14);
    $display("ber18_log10 = %.2f", l18);
    $display("ber14_tap_code = %0d", channel == 14 ? code : code_o);
    $display("ber18_tap_code = %0d", channel == 18 ? code : code_o);
    $display("noise_mv_rms = %.3f", sigma * 1e3);
    $display("rj_ps_rms = %.2f", RJ * 1e12);
    $display("dj_ps_pp = %.2f", DJ * 1e12);
    $display("loop_misses = %0d", rxm_lane::loop_misses_);
    $display("t_loop_max_ps = %.1f", rxm_lane::t_loop_max_ * 1e12);
    // the architecture's loop figure: resolve at eye/2 - 6 mV (tap quantisation) - one trim LSB
    $display("t_loop_eye_ps = %.1f", rxm_slicer::resolve_time(rxm_lane::eye_h_ / 2 - 0.006 -
             rxm_slicer::trim_lsb()) * 1e12);
    if ($value$plusargs("bathtub=%s", file)) begin
      fd = $fopen(file, "w");
      if (fd == 0) $fatal(1, "rx_model: cannot write the bathtub file '%s'", file);
      $fdisplay(fd, "# rx2g model bathtub: log10 error rate against the sampling phase offset from the eye centre");
      $fdisplay(fd, "# written by model/rx_model.sv (report_ber) at corner %s; dual-Dirac DJ %.1f ps pp, RJ %.2f ps rms, noise %.3f mV rms",
                rxm_params::s("corner"), DJ * 1e12, RJ * 1e12, sigma * 1e3);
      $fdisplay(fd, "# phase_ps log10_ber14 log10_ber18");
      for (int i = -$rtoi(rxm_lane::ui_ / 2 / rxm_ber::STEP); i <= $rtoi(rxm_lane::ui_ / 2 / rxm_ber::STEP); i++)
        $fdisplay(fd, "%.1f %.3f %.3f", i * rxm_ber::STEP * 1e12,
                  rxm_ber::log10_ber(lb14, n, i * rxm_ber::STEP, DJ, RJ),
                  rxm_ber::log10_ber(lb18, n, i * rxm_ber::STEP, DJ, RJ));
      $fclose(fd);
    end
  endtask
endmodule
