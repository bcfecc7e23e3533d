// train_span_tb: how many word clocks rx_tap_train takes from its start to its swept pulse, over
// a grid of lanes that pass or fail by one rule: a development bench for the training's time-out
// (the design note "Logic: the sequencer's time-outs over the design target"), not a signoff bench.
//   run: verilator --binary -Wno-fatal -O2 --top-module train_span_tb -Mdir build/work/span -o span \
//     rtl/rx_tap_train.sv tb/train_span_tb.sv && build/work/span/span
// A trial at tap code c and margin offset m (trim LSBs, signed) is error-free when
//   |c - hc| + |m| * r + (m < 0 ? a : 0) <= w
// hc: the lane's h1 in tap codes; w: half the eye in tap codes; r: a trim LSB in tap codes;
// a: an extra loss of the -m side (trims not alike both ways). The errors input follows the trial
// at once (no pipeline: the training counts words, not settling, so its time does not depend on it).
`timescale 1ns/1ps
module train_span_tb;
  logic clk = 0, rst_n = 0, start = 0, start_verify = 0, en = 0;
  logic [4:0] errors = '0, reach;
  logic [3:0] width = 4'd3;
  logic [3:0] tap;
  logic [5:0] moff;
  logic swept, done, fail;
  logic [1:0] fail_kind;
  logic [15:0] passmap;
  logic [3:0] win_lo, win_hi;
  logic win_edge, margin_reach;
  logic [4:0] win_k, margin;
  rx_tap_train dut (.*);
  always #4 clk = ~clk;
  real hc, w, r, a;
  int m, c;
  real d, cost;
  always @(negedge clk) begin
    m = int'($signed(moff));
    c = int'(tap);
    d = c - hc;
    if (d < 0) d = -d;
    cost = d + ((m < 0) ? -m : m) * r + ((m < 0) ? a : 0.0);
    errors = (cost <= w) ? 5'd0 : 5'd1;
  end
  initial begin
    int worst = 0, n = 0, nsw = 0, nfail = 0, wc;
    string at;
    real rs[3] = '{0.15, 0.18, 0.22};
    real as_[2] = '{0.0, 0.3};
    int reaches[6] = '{4, 8, 15, 16, 24, 31};
    #20 rst_n = 1;
    foreach (reaches[ir]) foreach (rs[irr]) foreach (as_[ia])
      for (int ih = 0; ih <= 150; ih += 3) for (int iw = 2; iw <= 80; iw += 2) begin
        reach = 5'(reaches[ir]); r = rs[irr]; a = as_[ia]; hc = ih / 10.0; w = iw / 4.0;
        @(posedge clk); #1 start = 1; en = 1;
        @(posedge clk); #1 start = 0;
        wc = 1;
        while (!swept && !fail && wc < 5000) begin @(posedge clk); #1 wc++; end
        n++;
        if (swept) begin
          nsw++;
          if (wc > worst) begin
            worst = wc;
            at = $sformatf("reach %0d r %.2f a %.1f h1 %.1f codes w %.2f codes: tap %0d window %0d..%0d at k %0d margin %0d",
                           reaches[ir], r, a, hc, w, tap, win_lo, win_hi, win_k, margin);
          end
        end else nfail++;
        en = 0; @(posedge clk); #1;
      end
    $display("lanes %0d, swept %0d, failed %0d; longest training to swept: %0d word clocks (%s)",
             n, nsw, nfail, worst, at);
    $finish;
  end
endmodule
