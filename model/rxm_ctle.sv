// rxm_ctle: the CTLE from inp-inn to sp-sn.
//
//   H(s) = gain (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2))           (ctle_gain, ctle_fz, ctle_fp1, ctle_fp2)
//   vout = vlin tanh(y / vlin) + offset                          (ctle_vlin, ctle_offset)
//
// y is the linear output. H is discretised by the bilinear transform as two first-order sections
// in cascade, stepped at dt/SUB with the input interpolated linearly between the table's samples
// (at dt = 10 ps alone the transform would warp the 6 GHz pole by about 1 %). Because H is linear
// the model applies it once, to the channel's pulse, and the lane's samples are the FIR of that
// pulse at sp-sn (rxm_channel) through the memoryless compression. Output noise: ctle_noise rms,
// seeded Gaussian, common to both slicers of a pair.
package rxm_ctle;

  localparam int SUB = 10;
  real gain_, wz_, wp1_, wp2_, vlin_, offset_, noise_;

  function automatic void init();
    real pi = 3.14159265358979;
    gain_ = rxm_params::p("ctle_gain");
    wz_ = 2 * pi * rxm_params::p("ctle_fz");
    wp1_ = 2 * pi * rxm_params::p("ctle_fp1");
    wp2_ = 2 * pi * rxm_params::p("ctle_fp2");
    vlin_ = rxm_params::p("ctle_vlin");
    offset_ = rxm_params::p("ctle_offset");
    noise_ = rxm_params::p("ctle_noise");
    if (wz_ <= 0 || wp1_ <= 0 || wp2_ <= 0 || vlin_ <= 0)
      $fatal(1, "rx_model: CTLE zero, poles and vlin must be positive");
  endfunction

  // y = H x for a table x sampled every dt from rest
  function automatic void filter(ref real x[$], input real dt, ref real y[$]);
    real h = dt / SUB, k = 2.0 / h;
    // section 1: (1 + s/wz)/(1 + s/wp1); section 2: 1/(1 + s/wp2); bilinear s = k (1 - z^-1)/(1 + z^-1)
    real b10 = 1 + k / wz_, b11 = 1 - k / wz_, a10 = 1 + k / wp1_, a11 = 1 - k / wp1_;
    real a20 = 1 + k / wp2_, a21 = 1 - k / wp2_;
    real x1 = 0, u1 = 0, u = 0, v1 = 0, v = 0, xi;
    y = {};
    for (int i = 0; i < x.size(); i++)
      for (int m = 1; m <= SUB; m++) begin
        real xp = (i == 0) ? 0.0 : x[i - 1];
        xi = xp + (x[i] - xp) * m / SUB;
        u = (b10 * xi + b11 * x1 - a11 * u1) / a10;
        v = (u + u1 - a21 * v1) / a20;
        x1 = xi; u1 = u; v1 = v;
        if (m == SUB) y.push_back(gain_ * v);
      end
  endfunction

  function automatic real compress(real y);
    return vlin_ * tanh_(y / vlin_);
  endfunction

  function automatic real out(real y);
    return compress(y) + offset_;
  endfunction

  function automatic real tanh_(real x);
    real e;
    if (x > 20.0) return 1.0;
    if (x < -20.0) return -1.0;
    e = $exp(2.0 * x);
    return (e - 1.0) / (e + 1.0);
  endfunction

  function automatic real offset();
    return offset_;
  endfunction

  function automatic real noise();
    return noise_;
  endfunction

endpackage
