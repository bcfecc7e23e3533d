// eye_tb: the model's eye (rxm_eye::margin and width) on a pulse with known cursors, for
// tests/test_model_eye.py. The pulse at sp-sn is A on [1000, 1500) ps and h1 on [1500, 2000) ps
// after the launch (10 ps samples, linear between them), so at the instant 1250 ps the cursors are
// c0 = A and c1 = h1 and no other; the CTLE is made linear (vlin 1 kV) and the kick 0. Against
// thresholds +h1 + oP after a 1 and -h1 + oM after a 0 the least margin is A - max(|oP|, |oM|).
// One line a case:
//   case <name> <height mV> <sub-eye after a 0, mV> <sub-eye after a 1, mV> <width ps> <middle ps>
// then "done". The test reads these lines; the bench prints nothing else.
module eye_tb;
  localparam real DT = 10e-12, UI = 500e-12, TS = 1250e-12;
  localparam real A = 0.100, H1 = 0.030;

  task automatic one(input string name, input real h1, input real offset, input real thr[4]);
    real q[$];
    real sub[2], least, w, mid;
    for (int i = 0; i < 400; i++) q.push_back((i >= 100 && i < 150) ? A : (i >= 150 && i < 200) ? h1 : 0.0);
    rxm_ctle::offset_ = offset;
    least = rxm_eye::margin(q, DT, UI, TS, TS, 0.0, 0.0, thr, sub);
    rxm_eye::width(q, DT, UI, TS, TS, 0.0, 0.0, thr, w, mid);
    $display("case %s %.6f %.6f %.6f %.3f %.3f", name, 2 * least * 1e3, sub[0] * 1e3, sub[1] * 1e3,
             w * 1e12, mid * 1e12);
  endtask

  initial begin
    rxm_ctle::vlin_ = 1e3;                 // tanh linear to 1e-9 at 0.2 V
    // even P, even M, odd P, odd M
    one("known", H1, 0.0, '{H1 + 0.004, -H1 - 0.007, H1 + 0.002, -H1 - 0.003});
    one("signs_swapped", H1, 0.0, '{-H1 + 0.004, H1 - 0.007, -H1 + 0.002, H1 - 0.003});
    one("p_above_sub_eye", H1, 0.0, '{A + H1 + 0.010, -H1 - 0.007, H1 + 0.002, -H1 - 0.003});
    one("m_below_sub_eye", H1, 0.0, '{H1 + 0.004, -H1 - 0.007, H1 + 0.002, -A - H1 - 0.004});
    one("ctle_offset", H1, 0.005, '{H1 + 0.004, -H1 - 0.007, H1 + 0.002, -H1 - 0.003});
    one("ctle_offset_trimmed", H1, 0.005, '{H1 + 0.009, -H1 - 0.002, H1 + 0.007, -H1 + 0.002});
    one("width", 0.0, 0.0, '{0.0, 0.0, 0.0, 0.0});
    $display("done");
    $finish;
  end
endmodule
