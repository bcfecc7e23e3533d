// lane_tb: the nominal lane for the model and lane benches. rx_model (the analogue lane as
// equations, parameters from +params=FILE) with the real rx_core: reset, then the logic
// calibrates the slicers and trains the tap on its own (AUTOSTART), and the bench reads the
// outcome through the register port. Prints (`name = value`, one a line), after the model's own
// figures at time 0:
//   train_done          1 when the logic reached run, 0 when it failed or ran out of word clocks
//   train_word_clocks   word clocks from reset release to run; when the lane does not reach run,
//                       the bench's limit (+limit_wc, 25,000): "not within the limit"
//   fail_word_clocks    word clocks from reset release to the logic's fail state (0 if none)
//   fail_cause          the logic's cause code (0 none; the logic's datasheet lists them)
//   trim_ep, trim_em, trim_op, trim_om, tap_code   the trained codes, for the transistor lane
//   tap_window_lo, tap_window_hi                   the edges of the chosen error-free tap run
//   tap_window_margin_lsb                          the margin (trim LSBs) that window was taken at
//   tap_h1_mv           h1 of the trained code, (P - M)/2 of the model's tap tables
//   margin_lsb          the trained code's vertical margin: every trim moved by +-margin_lsb LSB
//                       from its trained code still gave no error in 128 bits (rx_core's MARGIN)
//   margin_at_reach     1 when that held at the trims' reach (the margin is at least that)
//   margin_mv           the same in mV: the least threshold move among the four slicers at
//                       +-margin_lsb from their trained trims, from the model's trim tables
//   then the model's eye against the trained thresholds and its centre (rx_model.report_eye, which
//   moves the model's sampling instants to that centre, as the lane bench places its clocks),
//   run_bit_errors, run_bits                       PRBS7 errors the checker counted in run there
//   then the model's error-rate figures (rx_model.report_ber at the trained codes).
// Exits 0 after printing, also when training failed (the bench judges the figures); a missing
// parameter or a crash ends it non-zero.
//   lane_tb +params=FILE [rx_model's plusargs] [+limit_wc=N] [+run_wc=N] [+trace=FILE]
`timescale 1ps/1ps
module lane_tb;
  localparam logic [4:0] A_STATUS = 5'h01, A_FAULT = 5'h02, A_TRIM_EP = 5'h03, A_TRIM_EM = 5'h04,
                         A_TRIM_OP = 5'h05, A_TRIM_OM = 5'h06, A_TAP = 5'h07, A_ERRCNT = 5'h08,
                         A_WINDOW = 5'h0A, A_MARGIN = 5'h10;
  localparam int S_RUN = 5;

  logic        rst_n = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  wire  [15:0] reg_rdata, word;
  wire         word_clk, zero, cal_done, train_done, fail, ck250;
  wire  [15:1] tapt;
  wire  [5:0]  trim_ep, trim_em, trim_op, trim_om;
  wire  [3:0]  de, dodd;

  rx_model u_model (
    .zero, .tapt, .trim_ep, .trim_em, .trim_op, .trim_om, .ck250, .de, .dodd);

  rx_core u_core (
    .ck250, .rst_n, .de, .dodd, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .word, .word_clk, .zero, .tapt, .trim_ep, .trim_em, .trim_op, .trim_om,
    .cal_done, .train_done, .fail);

  // no unknown on the word once out of reset (a 4-state simulator's check; 2-state in Verilator)
  always @(posedge word_clk)
    if (rst_n && $isunknown(word)) $error("lane_tb: unknown word %b", word);

  // +trace=FILE: one line a word clock from reset release, for the training-trace plot
  // (benches/plot_model.py): word clock, state, the four trims, tap code, the checker's errors and
  // the training's margin offset on every trim (LSB, signed)
  int trace_fd = 0;
  int trace_wc = 0;
  initial begin
    string tf;
    if ($value$plusargs("trace=%s", tf)) begin
      trace_fd = $fopen(tf, "w");
      if (trace_fd == 0) $fatal(1, "lane_tb: cannot write %s", tf);
      $fdisplay(trace_fd, "# word_clock state trim_ep trim_em trim_op trim_om tap errors margin_offset (lane_tb +trace)");
    end
  end
  always @(posedge word_clk)
    if (rst_n && trace_fd != 0) begin
      trace_wc++;
      $fdisplay(trace_fd, "%0d %0d %0d %0d %0d %0d %0d %0d %0d", trace_wc, u_core.state, trim_ep, trim_em,
                trim_op, trim_om, $countones(tapt), u_core.errors, $signed(u_core.u_seq.moff));
    end

  // a register read between word clock edges (the port's read data is combinational)
  task automatic rd(input logic [4:0] a, output logic [15:0] d);
    @(negedge word_clk);
    reg_addr = a;
    #1000 d = reg_rdata;
  endtask

  initial begin
    automatic int limit_wc = 25000;     // beyond the specification's 20,000 word clocks: a slower lane still
                              // prints its count, and the row judges it
    automatic int run_wc = 256;         // word clocks (4,096 bits) counted in run
    automatic int wc = 0;
    automatic int fail_wc = 0;
    logic [15:0] d, st, fault, win, errs, mg;
    int trims[4];
    real mv;
    void'($value$plusargs("limit_wc=%d", limit_wc));
    void'($value$plusargs("run_wc=%d", run_wc));
    #20000 rst_n = 1'b1;      // the model's figures are printed at time 0; 5 ck250 periods of reset
    while (!(train_done || fail) && wc < limit_wc) begin
      @(posedge word_clk);
      wc++;
    end
    fail_wc = wc;
    // a lane that failed has no time to run: the bench waits out its limit, as the fail state
    // holds, so that train_word_clocks says "not within limit_wc" and never a short time
    while (!train_done && wc < limit_wc) begin
      @(posedge word_clk);
      wc++;
    end
    rd(A_STATUS, st);
    rd(A_FAULT, fault);
    $display("train_done = %0d", (train_done && st[2:0] == 3'(S_RUN)) ? 1 : 0);
    $display("train_word_clocks = %0d", wc);
    if (!train_done)
      $fdisplay(32'h8000_0002, "lane_tb: no run within %0d word clocks (the logic stopped after %0d)",
                limit_wc, fail_wc);
    $display("fail_word_clocks = %0d", fail ? fail_wc : 0);
    $display("fail_cause = %0d", fault[3:0]);
    rd(A_TRIM_EP, d); $display("trim_ep = %0d", d[5:0]); trims[0] = int'(d[5:0]);
    rd(A_TRIM_EM, d); $display("trim_em = %0d", d[5:0]); trims[1] = int'(d[5:0]);
    rd(A_TRIM_OP, d); $display("trim_op = %0d", d[5:0]); trims[2] = int'(d[5:0]);
    rd(A_TRIM_OM, d); $display("trim_om = %0d", d[5:0]); trims[3] = int'(d[5:0]);
    rd(A_TAP, d);     $display("tap_code = %0d", d[3:0]);
    $display("tap_h1_mv = %.3f", rxm_slicer::h1_of_code(int'(d[3:0])) * 1e3);
    rd(A_WINDOW, win);
    $display("tap_window_lo = %0d", win[3:0]);
    $display("tap_window_hi = %0d", win[7:4]);
    rd(A_MARGIN, mg);
    $display("tap_window_margin_lsb = %0d", mg[12:8]);
    $display("margin_lsb = %0d", mg[4:0]);
    $display("margin_at_reach = %0d", mg[5]);
    mv = 1.0;
    for (int s = 0; s < 4; s++) begin
      if (rxm_slicer::trim_move(s % 2, trims[s], int'(mg[4:0])) < mv)
        mv = rxm_slicer::trim_move(s % 2, trims[s], int'(mg[4:0]));
      if (-rxm_slicer::trim_move(s % 2, trims[s], -int'(mg[4:0])) < mv)
        mv = -rxm_slicer::trim_move(s % 2, trims[s], -int'(mg[4:0]));
    end
    $display("margin_mv = %.3f", mv * 1e3);
    u_model.report_eye();
    if (train_done) begin
      repeat (run_wc) @(posedge word_clk);
      rd(A_ERRCNT, errs);
      $display("run_bit_errors = %0d", errs);
      $display("run_bits = %0d", 16 * run_wc);
    end
    u_model.report_ber();
    if (trace_fd != 0) $fclose(trace_fd);
    $finish;
  end
endmodule
