// ber_tb: the model's jitter sum (rxm_ber::log10_ber) on a clean eye, for tests/test_ber.py.
//
// The clean eye: ln BER_v on the model's phase grid is 0 (every sample wrong) at and beyond two
// edges W/2 either side of the instant and -1e308 (no error) between them, the convention of the
// class notes "Jitter in High-Speed I/O" (RJ section: BER = Q(RJpp / (2 RJrms)) at each edge). For
// each case (dual-Dirac DJ peak to peak, RJ rms) and each error rate of the notes' table, the
// offsets tau_l < 0 < tau_r where log10_ber crosses that rate are found by bisection, and each
// edge's closure printed in ps:
//   case <dj_ps> <rj_ps> <log10 rate> <closure of the left edge> <closure of the right edge>
// with the closure W/2 - |tau|. The test reads these lines; the bench prints nothing else but
// "done" at the end.
module ber_tb;
  localparam real W = 200e-12;                   // eye width, edge to edge
  localparam int NEDGE = $rtoi(W / 2 / rxm_ber::STEP + 0.5);
  real lb[$];
  int n;

  // the rate at offset tau, log10
  function automatic real at(real tau, real dj, real rj);
    return rxm_ber::log10_ber(lb, n, tau, dj, rj);
  endfunction

  // the offset in [a, b] where the rate crosses target (the rate rising from a to b)
  function automatic real crossing(real a, real b, real target, real dj, real rj);
    for (int i = 0; i < 80; i++) begin
      real m = (a + b) / 2;
      if (at(m, dj, rj) < target) a = m; else b = m;
    end
    return (a + b) / 2;
  endfunction

  initial begin
    static real dj[4] = '{0.0, 0.0, 0.0, 20e-12};
    static real rj[4] = '{1e-12, 0.5e-12, 5e-12, 1e-12};
    // the grid reaches well past both edges: W/2 + DJ/2 + 20 RJ at the largest case, and more
    n = NEDGE + 80;
    for (int i = -n; i <= n; i++) lb.push_back((i <= -NEDGE || i >= NEDGE) ? 0.0 : -1e308);
    foreach (dj[c])
      for (int e = 3; e <= 16; e++) begin
        real tl, tr;               // assigned here: an initialiser in a static block runs once
        tl = crossing(0.0, -W / 2 - 1e-12, -e, dj[c], rj[c]);
        tr = crossing(0.0, W / 2 + 1e-12, -e, dj[c], rj[c]);
        $display("case %.3f %.3f %0d %.6f %.6f", dj[c] * 1e12, rj[c] * 1e12, -e,
                 (W / 2 + tl) * 1e12, (W / 2 - tr) * 1e12);
      end
    // the rate at the middle of the eye, far below every printed figure, is still a number
    $display("centre %.3f", at(0.0, 0.0, 1e-12));
    $display("done");
    $finish;
  end
endmodule
