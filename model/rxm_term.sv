// rxm_term: the termination's zeroing switches.
//
// zero = 0: the channel's signal passes to inp-inn (the pulse tables already hold the 100 ohm
// termination and the CTLE's input as its load).
// zero = 1: the series switches open and inp is shorted to inn: inp-inn falls to the residual the
// characterisation measured (zero_residual, the peak with full PRBS7 at the pads). The model scales
// the signal by   g0 = zero_residual / peak,   peak = max_t |sum_k s_k p(t - k ui)| over a PRBS7
// period, so that the residual keeps the data's shape at the measured size. The switching edge
// itself (settling of the CTLE after zero changes) is not carried.
package rxm_term;

  real g_zero_ = 0.0;
  real peak_ = 0.0;

  function automatic void init(ref real p[$], input real dt, input real ui, input real residual);
    int steps = $rtoi(ui / dt + 0.5);
    peak_ = 0.0;
    for (int i = 0; i < steps; i++) begin
      real c[$];
      int j0;
      rxm_channel::cursors(p, dt, ui, i * dt, c, j0);
      for (int n = 0; n < rxm_prbs7::PERIOD; n++) begin
        real v = rxm_channel::fir(c, j0, n);
        if (v > peak_) peak_ = v;
        if (-v > peak_) peak_ = -v;
      end
    end
    if (peak_ <= 0.0) $fatal(1, "rx_model: the channel pulse is empty");
    g_zero_ = residual / peak_;
  endfunction

  function automatic real gain(logic zero);
    return zero ? g_zero_ : 1.0;
  endfunction

endpackage
