// logic_tb: the logic bench. rx_core closes its loops around rx_model (the real-number model of
// the analogue lane) in Verilator; a controller resets, lets the logic calibrate and train,
// reads the outcome through the register port and checks it. Cases:
//   nominal lane; a slicer beyond the trim's reach at each end, each of the four slicers (DR-2);
//   offsets just inside the reach and at +-48 mV, trimmed within one LSB and the kick (DR-2); a
//   slicer at 40 mV with the CTLE's 3-sigma 12 mV on top (DR-12); the landing of every trim over
//   a sweep of offsets; a parked slicer's failure leaving the searched slicer's register at its
//   last good code; de/do stuck at 0 and 1 after calibration (DR-4); the tap's MSB dead (DR-3);
//   h1 = 0 and h1 < 0 (DR-11); h1 forced to 40..100 mV, the trained code the one whose tabled h1
//   is nearest, within one code; the vertical margin falling as the drive (so the eye) shrinks;
//   h1 60 mV under an eye as wide as the lane's, with the trims mid-range and with the drawn
//   pair's untrimmed thresholds (the latter a listed miss, tests/cases/logic/misses.txt);
//   time-outs in two states; a restart after a failure; the register port in manual mode; the
//   checker's count (one wrong bit, saturation).
// Trims "land" where the search leaves them: within one LSB below the input the searched slicer
// sees, which the parked pair's kickback moves by +kick_diff (cal P: the parked slicers decide 1)
// or -kick_diff (cal M: they decide 0); with 0.5 mV for the majority's noise, the residual of a P
// slicer lies in [kick - LSB - 0.5 mV, kick + 0.5 mV] and of an M slicer in
// [-kick - LSB - 0.5 mV, -kick + 0.5 mV].
// The model takes its case settings as plusargs at time 0, so each case is one run:
//   logic_tb +params=FILE +list                 prints `casedef NAME PLUSARGS` for every case
//   logic_tb +params=FILE +case=NAME PLUSARGS   runs one case: `case NAME: pass|FAIL (expected
//                                               ...; seen ...)`, then `cases = 1`, `failures = N`
// benches/logic.py runs the list and adds the figures up. The bench reads the offsets, h1 and
// tap_msb_dead back from its own plusargs, and fails the case if they are not the case's.
`timescale 1ps/1ps
module logic_tb;
  // ---- the lane (model), the logic, and the bench's stuck-at switch between them ----
  logic        rst_n = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  wire  [15:0] reg_rdata, word;
  wire         word_clk, zero, cal_done, train_done, fail, ck250;
  wire  [15:1] tapt;
  wire  [5:0]  trim_ep, trim_em, trim_op, trim_om;
  wire  [3:0]  de_m, do_m, de_c, do_c;
  logic        stick_de = 1'b0, stick_do = 1'b0, stuck_val = 1'b0, flip = 1'b0;

  // DR-4: a dead path after the slicers; flip: one wrong bit for the checker
  assign de_c = stick_de ? {4{stuck_val}} : de_m ^ {3'b000, flip};
  assign do_c = stick_do ? {4{stuck_val}} : do_m;

  rx_model u_model (
    .zero, .tapt, .trim_ep, .trim_em, .trim_op, .trim_om, .ck250, .de(de_m), .dodd(do_m));

  rx_core u_core (
    .ck250, .rst_n, .de(de_c), .dodd(do_c), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .word, .word_clk, .zero, .tapt, .trim_ep, .trim_em, .trim_op, .trim_om,
    .cal_done, .train_done, .fail);

  // ---- register map and codes (the logic's datasheet) ----
  localparam logic [4:0] A_CTRL = 5'h00, A_STATUS = 5'h01, A_FAULT = 5'h02, A_TRIM_EP = 5'h03,
                         A_ERRCNT = 5'h08, A_PASSMAP = 5'h09, A_WINDOW = 5'h0A, A_CYCLES = 5'h0B,
                         A_TO_CALP = 5'h0C, A_TO_CALM = 5'h0D, A_TO_TRAIN = 5'h0E,
                         A_MARGIN = 5'h10;
  localparam int S_CALP = 1, S_CALM = 2, S_TRAIN = 3, S_RUN = 5;
  localparam int C_NO_WINDOW = 5, C_SPLIT = 6, C_TIMEOUT = 8;
  localparam int LIMIT_WC = 25000;  // word clocks a case may take to reach run or fail (beyond the
                                    // specification's 20,000: a slow lane still prints its count)
  localparam int RUN_WC   = 256;    // word clocks (4,096 bits) counted in run

  string slicer_name[4] = '{"ep", "em", "op", "om"};  // index {odd half, M slicer}
  string cause_name[9]  = '{"none", "cal ep", "cal em", "cal op", "cal om", "no window",
                            "window split", "verify errors", "time-out"};
  string state_name[8]  = '{"idle", "cal P", "cal M", "train", "verify", "run", "fail", "?"};

  int cases = 0, failures = 0;

  // ---- the slicers' trim law from the parameter file, for the expected codes ----
  real thr0[2];     // [0] P, [1] M: threshold at trim 0, tap 0 (V, input-referred)
  real trim_w[2][6];
  real tap_tab[2][16];  // the tap tables: threshold shift at each tap code (P positive, M negative)
  real kick;            // kick_diff: the parked pair's kickback onto the searched slicer
  real ctle_off_file;  // the CTLE's output offset in the file (the model's, unless +ctle_offset)

  function automatic real thr_at(input int pm, input int code);
    real t = thr0[pm];
    for (int b = 0; b < 6; b++) if (code[b]) t += trim_w[pm][b];
    return t;
  endfunction

  // h1 of tap code k, (P - M)/2 of the tables, and the code whose h1 is nearest a given h1
  function automatic real h1_tab(input int k);
    return (tap_tab[0][k] - tap_tab[1][k]) / 2;
  endfunction

  function automatic int code_nearest(input real h1);
    int best = 0;
    for (int k = 1; k < 16; k++) begin
      real e = h1_tab(k) - h1, eb = h1_tab(best) - h1;
      if ((e < 0 ? -e : e) < (eb < 0 ? -eb : eb)) best = k;
    end
    return best;
  endfunction

  task automatic read_params();
    string path, line, key;
    int fd, n;
    real v[16];
    int seen = 0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "logic_tb: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "logic_tb: cannot open %s", path);
    while ($fgets(line, fd) > 0) begin
      // $sscanf gives -1 when the line ends before the format does: scalars read apart.
      if ($sscanf(line, "%s", key) != 1) continue;
      if (key == "slicer_P_thr0" || key == "slicer_M_thr0" || key == "ctle_offset" ||
          key == "kick_diff")
        n = $sscanf(line, "%s %g", key, v[0]);
      else if (key == "slicer_P_tap" || key == "slicer_M_tap")
        n = $sscanf(line, "%s %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g", key, v[0], v[1],
                    v[2], v[3], v[4], v[5], v[6], v[7], v[8], v[9], v[10], v[11], v[12], v[13],
                    v[14], v[15]);
      else n = $sscanf(line, "%s %g %g %g %g %g %g", key, v[0], v[1], v[2], v[3], v[4], v[5]);
      if (key == "slicer_P_thr0" && n == 2) begin thr0[0] = v[0]; seen |= 1; end
      if (key == "slicer_M_thr0" && n == 2) begin thr0[1] = v[0]; seen |= 2; end
      if (key == "ctle_offset" && n == 2)   begin ctle_off_file = v[0]; seen |= 16; end
      if (key == "kick_diff" && n == 2)     begin kick = v[0]; seen |= 32; end
      if (key == "slicer_P_tap" && n == 17) begin
        for (int k = 0; k < 16; k++) tap_tab[0][k] = v[k];
        seen |= 64;
      end
      if (key == "slicer_M_tap" && n == 17) begin
        for (int k = 0; k < 16; k++) tap_tab[1][k] = v[k];
        seen |= 128;
      end
      if (key == "slicer_P_trim_w" && n == 7) begin
        for (int b = 0; b < 6; b++) trim_w[0][b] = v[b];
        seen |= 4;
      end
      if (key == "slicer_M_trim_w" && n == 7) begin
        for (int b = 0; b < 6; b++) trim_w[1][b] = v[b];
        seen |= 8;
      end
    end
    $fclose(fd);
    if (seen != 255)
      $fatal(1, "logic_tb: %s lacks the slicers' thr0, trim_w or tap, or ctle_offset or kick_diff", path);
  endtask

  // ---- the lane's case settings: the model's plusargs (its header lists them) ----
  real off[4];          // added to one slicer's threshold, V, index as slicer_name
  real ctle_off;        // CTLE output offset at sp-sn, V
  real h1_force;        // forced first post-cursor, V
  real drive;           // the far-end swing's scale (1 unless +drive)
  bit  h1_forced, msb_dead;

  typedef struct {
    string name, kind;
    int    s;           // slicer (offset cases), state (time-out cases)
    real   v, c;        // slicer offset, CTLE offset
    bit    h1_given;
    real   h1;
    bit    msb;
    bit    e, d, val;   // stuck cases: de stuck, do stuck, the value
    real   drv;         // the far-end swing's scale (1: the file's)
    real   pair_p, pair_m;  // an offset on both P slicers and on both M slicers (the pair's own)
  } case_t;
  case_t cases_[$];

  // the cases that put an offset on one slicer
  function automatic bit has_offset(input case_t k);
    return k.kind == "beyond" || k.kind == "inside" || k.kind == "parked";
  endfunction

  function automatic string plusargs(input case_t k);
    string a = "";
    if (has_offset(k))
      a = $sformatf("+offset_%s=%.6g", slicer_name[k.s], k.v);
    if (k.pair_p != 0.0) a = {a, $sformatf(" +offset_ep=%.6g +offset_op=%.6g", k.pair_p, k.pair_p)};
    if (k.pair_m != 0.0) a = {a, $sformatf(" +offset_em=%.6g +offset_om=%.6g", k.pair_m, k.pair_m)};
    if (k.c != 0.0)  a = {a, $sformatf(" +ctle_offset=%.6g", k.c)};
    if (k.h1_given)  a = {a, $sformatf(" +h1=%.6g", k.h1)};
    if (k.msb)       a = {a, " +tap_msb_dead"};
    if (k.drv != 1.0) a = {a, $sformatf(" +drive=%.6g", k.drv)};
    return a;
  endfunction

  // What this run's model was given, read back from the plusargs.
  task automatic lane_from_plusargs();
    real x;
    off = '{0.0, 0.0, 0.0, 0.0};
    for (int s = 0; s < 4; s++)
      if ($value$plusargs({"offset_", slicer_name[s], "=%g"}, x)) off[s] = x;
    ctle_off = ctle_off_file;
    if ($value$plusargs("ctle_offset=%g", x)) ctle_off = x;
    h1_forced = $value$plusargs("h1=%g", x) != 0;
    h1_force  = h1_forced ? x : 0.0;
    msb_dead  = $test$plusargs("tap_msb_dead") != 0;
    drive = 1.0;
    if ($value$plusargs("drive=%g", x)) drive = x;
  endtask

  function automatic bit lane_is(input case_t k);
    real want[4] = '{0.0, 0.0, 0.0, 0.0};
    real want_c;
    if (has_offset(k)) want[k.s] = k.v;
    if (k.pair_p != 0.0) begin want[0] = k.pair_p; want[2] = k.pair_p; end
    if (k.pair_m != 0.0) begin want[1] = k.pair_m; want[3] = k.pair_m; end
    for (int s = 0; s < 4; s++) if (off[s] > want[s] + 1e-9 || off[s] < want[s] - 1e-9) return 0;
    want_c = (k.c != 0.0) ? k.c : ctle_off_file;
    if (ctle_off > want_c + 1e-9 || ctle_off < want_c - 1e-9) return 0;
    if (h1_forced != k.h1_given || (k.h1_given && h1_force != k.h1)) return 0;
    if (drive > k.drv + 1e-9 || drive < k.drv - 1e-9) return 0;
    return msb_dead == k.msb;
  endfunction

  // ---- the register port, driven between word clock edges ----
  task automatic wr(input logic [4:0] a, input logic [15:0] d);
    @(negedge word_clk); reg_addr = a; reg_wdata = d; reg_we = 1'b1;
    @(negedge word_clk); reg_we = 1'b0;
  endtask

  task automatic rd(input logic [4:0] a, output logic [15:0] d);
    @(negedge word_clk); reg_addr = a;
    #1000 d = reg_rdata;
  endtask

  // ---- one run from reset, and what it ended in ----
  typedef struct {
    int wc;                   // word clocks from reset release to run or fail (bench's count)
    bit ended, run, failed;
    int state, cause, detail, fstate;
    int trim[4];              // ep em op om
    int tap, lo, hi, cycles;
    bit edge_flag;
    logic [15:0] passmap;
    int margin, win_k;        // MARGIN: the vertical margin and the window's margin (trim LSBs)
    bit at_reach;             // the margin passed at the trims' reach (a lower bound)
  } outcome_t;

  task automatic wait_end(inout outcome_t o);
    while (!(train_done || fail) && o.wc < LIMIT_WC) begin @(posedge word_clk); o.wc++; end
    o.ended = train_done || fail;
  endtask

  task automatic read_outcome(inout outcome_t o);
    logic [15:0] d;
    rd(A_STATUS, d);
    o.state = int'(d[2:0]); o.run = (d[2:0] == 3'(S_RUN)) && d[4]; o.failed = d[5];
    o.edge_flag = d[7];
    rd(A_FAULT, d);
    o.cause = int'(d[3:0]); o.detail = int'(d[5:4]); o.fstate = int'(d[10:8]);
    for (int s = 0; s < 4; s++) begin rd(A_TRIM_EP + 5'(s), d); o.trim[s] = int'(d[5:0]); end
    rd(A_WINDOW, d);
    o.lo = int'(d[3:0]); o.hi = int'(d[7:4]); o.tap = int'(d[11:8]);
    rd(A_PASSMAP, d); o.passmap = d;
    rd(A_CYCLES, d);  o.cycles = int'(d);
    rd(A_MARGIN, d);
    o.margin = int'(d[4:0]); o.at_reach = d[5]; o.win_k = int'(d[12:8]);
  endtask

  // The margin in volts: the least threshold move among the four slicers, +margin and -margin
  // LSB from their trained trims, from the trim tables.
  function automatic real margin_v(input outcome_t o);
    real m = 1.0;
    for (int s = 0; s < 4; s++) begin
      real up = thr_at(s % 2, o.trim[s] + o.margin) - thr_at(s % 2, o.trim[s]);
      real dn = thr_at(s % 2, o.trim[s]) - thr_at(s % 2, o.trim[s] - o.margin);
      if (up < m) m = up;
      if (dn < m) m = dn;
    end
    return m;
  endfunction

  task automatic run_from_reset(output outcome_t o);
    o = '{default: 0};
    rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    wait_end(o);
    read_outcome(o);
  endtask

  function automatic string seen(input outcome_t o);
    string s;
    if (!o.ended) return $sformatf("neither run nor fail after %0d word clocks", o.wc);
    if (o.failed)
      s = $sformatf("fail: %s (detail %0d) in %s", cause_name[o.cause > 8 ? 0 : o.cause],
                    o.detail, state_name[o.fstate]);
    else
      s = $sformatf("run after %0d word clocks", o.cycles);
    s = {s, $sformatf(", trims ep %0d em %0d op %0d om %0d, passmap %04h, window %0d..%0d at margin %0d, tap %0d",
                      o.trim[0], o.trim[1], o.trim[2], o.trim[3], o.passmap, o.lo, o.hi,
                      o.win_k, o.tap)};
    if (o.edge_flag) s = {s, ", flagged: the window touches code 0 or 15"};
    if (o.run) begin
      s = {s, $sformatf(", vertical margin %0d LSB (%.1f mV)", o.margin, margin_v(o) * 1e3)};
      if (o.at_reach) s = {s, " at the trims' reach"};
    end
    return s;
  endfunction

  task automatic report(input string name, input bit ok, input string expected, input string s);
    cases++;
    if (!ok) failures++;
    $display("case %s: %s (expected %s; seen %s)", name, ok ? "pass" : "FAIL", expected, s);
  endtask

  // ---- how long each timed phase took: word clocks in cal P, cal M, train and verify, for every
  // phase of this run that ended in the next state or in a failure of its own (a time-out, a reset
  // or a START in the middle is not a phase's length); the longest of each, and the time-outs the
  // registers hold out of reset, are printed at the end (`phase_wc ...`, `timeout_wc ...`), and
  // benches/logic.py takes the longest over the cases ----
  localparam int S_VERIFY = 4, S_FAIL = 6;
  int phase_max[8] = '{default: 0};
  int to_reset[8] = '{default: 0};
  bit to_read = 0;
  int ph_state = 0, ph_len = 0;
  always @(posedge word_clk) begin
    automatic int s = int'(u_core.state);  // the state of the word clock that ends at this edge
    if (!rst_n) begin
      ph_state = 0; ph_len = 0;
    end else begin
      if (!to_read && u_core.rst_w_n) begin  // out of reset, before any write can land
        to_reset[S_CALP] = int'(u_core.to_calp);   to_reset[S_CALM] = int'(u_core.to_calm);
        to_reset[S_TRAIN] = int'(u_core.to_train); to_reset[S_VERIFY] = int'(u_core.to_verify);
        to_read = 1;
      end
      if (s == ph_state)   // a START within the state counts it again from 0, as its time-out does
        ph_len = (int'(u_core.u_seq.tcount) == 0) ? 1 : ph_len + 1;
      else begin
        if (ph_state >= S_CALP && ph_state <= S_VERIFY &&
            (s == ph_state + 1 || (s == S_FAIL && int'(u_core.cause) != C_TIMEOUT)) &&
            ph_len > phase_max[ph_state])
          phase_max[ph_state] = ph_len;
        ph_state = s; ph_len = 1;
      end
    end
  end

  // Residual threshold of slicer s at its trained code, against zero at the CTLE output.
  function automatic real residual(input outcome_t o, input int s);
    return thr_at(s % 2, o.trim[s]) + off[s] - ctle_off;
  endfunction

  // Where slicer s should land (the header): within one LSB below the input it sees in its
  // search, the kick of the parked pair, +kick in cal P and -kick in cal M, with 0.5 mV for the
  // majority's noise.
  localparam real NOISE_ALLOW = 0.5e-3;
  function automatic bit landed(input int s, input real r);
    real seen_in = (s % 2 == 0) ? kick : -kick;
    return r <= seen_in + NOISE_ALLOW + 1e-9 && r >= seen_in - trim_w[s % 2][0] - NOISE_ALLOW - 1e-9;
  endfunction

  // Every slicer landed as above.
  function automatic bit trims_landed(input outcome_t o, output string why);
    bit ok = 1;
    why = "";
    for (int s = 0; s < 4; s++) begin
      real r = residual(o, s);
      if (!landed(s, r)) begin
        ok = 0;
        why = {why, $sformatf(" %s residual %.2f mV", slicer_name[s], r * 1e3)};
      end
    end
    return ok;
  endfunction

  // ---- cases: each reports one line; n is the case's name ----
  task automatic case_nominal(input string n);
    outcome_t o; logic [15:0] d; string why; bit ok;
    run_from_reset(o);
    ok = o.run && !o.failed && trims_landed(o, why) && o.cycles <= 2000;
    if (o.run) begin
      repeat (RUN_WC) @(posedge word_clk);
      rd(A_ERRCNT, d);
      ok &= (d == 0);
      why = {why, $sformatf(", %0d errors in %0d bits of run", d, RUN_WC * 16)};
    end
    report(n, ok, "run within 2,000 word clocks, trims landed within one LSB and the kick, 0 errors in run",
           {seen(o), why});
  endtask

  // One slicer offset beyond the reach: a calibration failure naming it.
  task automatic case_beyond(input string n, input int s);
    outcome_t o;
    run_from_reset(o);
    report(n, o.ended && o.failed && o.cause == 1 + s,
           $sformatf("fail: cal %s (offset %.1f mV)", slicer_name[s], off[s] * 1e3), seen(o));
  endtask

  // One slicer offset inside the reach (the CTLE's offset too): run, every trim landed.
  task automatic case_inside(input string n, input int s);
    outcome_t o; string why; bit ok;
    run_from_reset(o);
    ok = o.run && !o.failed && trims_landed(o, why);
    report(n, ok, $sformatf("run, %s at %.1f mV and CTLE %.1f mV trimmed within one LSB and the kick",
                            slicer_name[s], off[s] * 1e3, ctle_off * 1e3), {seen(o), why});
  endtask

  // The landing over a sweep of offsets, every 0.5 mV (a quarter LSB) from 6 mV inside the bottom
  // of the reach to 6 mV inside its top, the same offset on all four slicers (each is searched
  // alone): calibration only, each slicer's residual against where it should land (the header).
  // Prints the spread of P's and M's residuals in LSB.
  task automatic case_landing(input string n);
    outcome_t o; bit ok = 1; string why = ""; int runs = 0;
    real lo_r[2] = '{1.0, 1.0}, hi_r[2] = '{-1.0, -1.0};
    real x0 = -thr_at(1, 63) + 0.006, x1 = -thr_at(0, 0) - 0.006;
    for (real x = x0; x <= x1 + 1e-9; x += 0.0005) begin
      u_model.off_ep = x; u_model.off_em = x; u_model.off_op = x; u_model.off_om = x;
      off = '{x, x, x, x};
      o = '{default: 0};
      rst_n = 1'b0;
      #20000 rst_n = 1'b1;
      while (!cal_done && !fail && o.wc < LIMIT_WC) begin @(posedge word_clk); o.wc++; end
      read_outcome(o);
      runs++;
      if (!cal_done || fail) begin
        ok = 0;
        why = {why, $sformatf(" offset %.1f mV: %s;", x * 1e3, seen(o))};
        continue;
      end
      for (int s = 0; s < 4; s++) begin
        real r = residual(o, s);
        if (r < lo_r[s % 2]) lo_r[s % 2] = r;
        if (r > hi_r[s % 2]) hi_r[s % 2] = r;
        if (!landed(s, r)) begin
          ok = 0;
          why = {why, $sformatf(" offset %.1f mV: %s residual %.2f mV;", x * 1e3, slicer_name[s], r * 1e3)};
        end
      end
    end
    report(n, ok, $sformatf("every trim landed within one LSB below the kick (%.1f mV; P +kick, M -kick) over %0d offsets",
                            kick * 1e3, runs),
           $sformatf("P residuals %.2f..%.2f LSB, M %.2f..%.2f LSB over %.1f..%.1f mV%s",
                     lo_r[0] / trim_w[0][0], hi_r[0] / trim_w[0][0], lo_r[1] / trim_w[1][0],
                     hi_r[1] / trim_w[1][0], x0 * 1e3, x1 * 1e3, why));
    u_model.off_ep = 0.0; u_model.off_em = 0.0; u_model.off_op = 0.0; u_model.off_om = 0.0;
  endtask

  // A parked slicer's failure keeps the searched slicer's last good code: a good run (ep at its
  // case offset), then op pushed beyond the top of its reach and START: cal P fails naming op
  // (detail 3, parked) while ep is searched; TRIM_EP and TRIM_OP still read the first run's codes.
  task automatic case_parked(input string n);
    outcome_t o1, o2; bit ok;
    run_from_reset(o1);
    ok = o1.run;
    u_model.off_op = -thr_at(0, 0) + 0.006;   // 6 mV beyond the top: parked at 0 it decides 0
    wr(A_CTRL, 16'h0011);
    o2 = '{default: 0};
    repeat (2) @(posedge word_clk);
    wait_end(o2);
    read_outcome(o2);
    u_model.off_op = off[2];
    ok &= o2.failed && o2.cause == 3 && o2.detail == 3 && o2.fstate == S_CALP &&
          o2.trim[0] == o1.trim[0] && o2.trim[2] == o1.trim[2];
    report(n, ok, $sformatf("fail: cal op (detail 3) in cal P, TRIM_EP still %0d and TRIM_OP still %0d",
                            o1.trim[0], o1.trim[2]), {seen(o1), "; then ", seen(o2)});
  endtask

  // h1 forced: the trained code is the one whose tabled h1 is nearest, within one code.
  task automatic case_h1_track(input string n);
    outcome_t o; bit ok; int near;
    run_from_reset(o);
    near = code_nearest(h1_force);
    ok = o.run && !o.failed && o.tap >= near - 1 && o.tap <= near + 1;
    report(n, ok, $sformatf("h1 %.1f mV: run, tap within one code of %0d (tabled h1 %.1f mV)",
                            h1_force * 1e3, near, h1_tab(near) * 1e3),
           {seen(o), $sformatf(", tabled h1 of tap %0d: %.1f mV", o.tap, h1_tab(o.tap) * 1e3)});
  endtask

  // The vertical margin falls as the eye narrows: h1 forced (the case's plusarg), the far-end drive
  // stepped down through the model's knob, a run from reset each; every run's tap within one code
  // of the nearest, and each margin below the one before.
  task automatic case_margin_drive(input string n);
    real drv[4] = '{1.0, 0.85, 0.7, 0.55};
    outcome_t o; bit ok = 1; string s = ""; int last = 64; int near;
    near = code_nearest(h1_force);
    foreach (drv[i]) begin
      u_model.drive = drv[i];
      run_from_reset(o);
      ok &= o.run && !o.failed && o.tap >= near - 1 && o.tap <= near + 1 && o.margin < last;
      last = o.margin;
      if (i > 0) s = {s, "; "};
      s = {s, $sformatf("drive %.2f: %s", drv[i], seen(o))};
    end
    u_model.drive = 1.0;
    report(n, ok, $sformatf("h1 %.1f mV, drive 1.0 to 0.55: each run's tap within one code of %0d, the margin falling",
                            h1_force * 1e3, near), s);
  endtask

  // de and/or do stuck at v from the end of calibration: a training failure (DR-4).
  task automatic case_stuck(input string n, input bit e, input bit d, input bit v);
    outcome_t o;
    o = '{default: 0};
    rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    while (!cal_done && !fail && o.wc < LIMIT_WC) begin @(posedge word_clk); o.wc++; end
    stuck_val = v; stick_de = e; stick_do = d;
    wait_end(o);
    read_outcome(o);
    report(n, o.ended && o.failed && o.cause == C_NO_WINDOW && o.fstate == S_TRAIN,
           "fail: no window in train", seen(o));
  endtask

  task automatic case_msb_dead(input string n);
    outcome_t o;
    run_from_reset(o);
    report(n, o.ended && o.failed && o.cause == C_SPLIT, "fail: window split", seen(o));
  endtask

  task automatic case_h1(input string n);
    outcome_t o; bit ok;
    run_from_reset(o);
    // flagged: a run whose window touches code 0, or no window at all
    ok = o.ended && ((o.run && o.edge_flag && o.lo == 0) ||
                     (o.failed && o.cause == C_NO_WINDOW));
    report(n, ok, $sformatf("h1 %.0f mV: run with its window at code 0 flagged, or no window",
                            h1_force * 1e3), seen(o));
  endtask

  // A good run, then a time-out register written small and a restart: the time-out cause in
  // that state.
  task automatic case_timeout(input string n, input int st);
    outcome_t o;
    run_from_reset(o);
    wr(st == S_CALP ? A_TO_CALP : A_TO_TRAIN, 16'd20);
    wr(A_CTRL, 16'h0011);         // AUTOSTART kept, START
    o = '{default: 0};
    repeat (2) @(posedge word_clk);
    wait_end(o);
    read_outcome(o);
    report(n, o.ended && o.failed && o.cause == C_TIMEOUT && o.fstate == st,
           $sformatf("fail: time-out in %s", state_name[st]), seen(o));
  endtask

  // A time-out failure, then the time-out written back and START: a full run again.
  task automatic case_restart(input string n);
    outcome_t o; bit ok; string first;
    rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    repeat (4) @(posedge word_clk);  // the port's domain leaves reset two word clocks in
    wr(A_TO_CALM, 16'd5);         // the restart below times out in cal M
    wr(A_CTRL, 16'h0011);
    o = '{default: 0};
    repeat (2) @(posedge word_clk);
    wait_end(o);
    read_outcome(o);
    ok = o.failed && o.cause == C_TIMEOUT && o.fstate == S_CALM;
    first = seen(o);
    wr(A_TO_CALM, 16'd240);       // its value out of reset
    wr(A_CTRL, 16'h0011);
    o = '{default: 0};
    repeat (2) @(posedge word_clk);
    wait_end(o);
    read_outcome(o);
    ok &= o.run && !o.failed;
    report(n, ok, "fail: time-out in cal M, then run after START", {first, "; then ", seen(o)});
  endtask

  // Manual mode: trims and tap written and read back and on the pins; ignored in auto mode.
  task automatic case_manual(input string n);
    outcome_t o; logic [15:0] d; bit ok = 1; string s = "";
    int code[5] = '{5, 17, 40, 63, 9};
    run_from_reset(o);
    wr(A_CTRL, 16'h0006);         // MANUAL, ZERO
    for (int i = 0; i < 5; i++) wr(A_TRIM_EP + 5'(i), 16'(code[i]));
    repeat (2) @(posedge word_clk);
    for (int i = 0; i < 5; i++) begin
      rd(A_TRIM_EP + 5'(i), d);
      if (d != 16'(code[i])) begin ok = 0; s = {s, $sformatf(" reg %0d reads %0d", i, d)}; end
    end
    if ({trim_ep, trim_em, trim_op, trim_om} != {6'd5, 6'd17, 6'd40, 6'd63}) begin
      ok = 0; s = {s, " trim pins differ"};
    end
    if (tapt != 15'b000_0001_1111_1111) begin ok = 0; s = {s, $sformatf(" tapt %b", tapt)}; end
    if (!zero) begin ok = 0; s = {s, " zero not set"}; end
    wr(A_CTRL, 16'h0000);         // auto mode, no start: writes are ignored
    wr(A_TRIM_EP, 16'd1);
    rd(A_TRIM_EP, d);
    if (d != 16'd5) begin ok = 0; s = {s, $sformatf(" auto-mode write took (%0d)", d)}; end
    if (zero) begin ok = 0; s = {s, " zero still set in idle"}; end
    report(n, ok, "manual trims, tap and zero read back and on the pins; auto writes ignored",
           s == "" ? "as expected" : s);
  endtask

  // The checker in run: one wrong bit counts 3 errors (itself and the two bits it predicts);
  // de and do stuck for 4,100 words saturate the count at 0xFFFF (16 errors a word).
  task automatic case_checker(input string n);
    outcome_t o; logic [15:0] d1, d2; bit ok;
    run_from_reset(o);
    ok = o.run;
    if (o.run) begin
      repeat (8) @(posedge word_clk);
      wr(A_CTRL, 16'h0018);         // CLEAR, AUTOSTART kept
      repeat (8) @(posedge word_clk);
      @(posedge ck250); #1000 flip = 1'b1;   // one even bit of one ck250 period inverted
      @(posedge ck250); #1000 flip = 1'b0;
      repeat (16) @(posedge word_clk);
      rd(A_ERRCNT, d1);
      stuck_val = 1'b0; stick_de = 1'b1; stick_do = 1'b1;
      repeat (4100) @(posedge word_clk);
      rd(A_ERRCNT, d2);
      stick_de = 1'b0; stick_do = 1'b0;
      ok = (d1 == 16'd3) && (d2 == 16'hFFFF);
      report(n, ok, "3 errors for one wrong bit, then the count saturated at 65535 by a stuck stream",
             $sformatf("%0d errors, then %0d", d1, d2));
    end else
      report(n, 0, "a run to count in", seen(o));
  endtask

  // ---- the case table ----
  function automatic void add(input string name, input string kind, input int s = 0,
                              input real v = 0.0, input real c = 0.0, input bit h1_given = 0,
                              input real h1 = 0.0, input bit msb = 0, input bit e = 0,
                              input bit d = 0, input bit val = 0, input real drv = 1.0,
                              input real pair_p = 0.0, input real pair_m = 0.0);
    case_t k;
    k.name = name; k.kind = kind; k.s = s; k.v = v; k.c = c; k.h1_given = h1_given; k.h1 = h1;
    k.msb = msb; k.e = e; k.d = d; k.val = val; k.drv = drv; k.pair_p = pair_p; k.pair_m = pair_m;
    cases_.push_back(k);
  endfunction

  task automatic make_table();
    real top[2], bot[2];  // the reach of P and M: the largest and smallest offset trimmed out
    int h1_mv[5] = '{40, 55, 70, 85, 100};
    for (int pm = 0; pm < 2; pm++) begin
      top[pm] = -thr_at(pm, 0);   // above it, code 0 still decides 0
      bot[pm] = -thr_at(pm, 63);  // below it, code 63 still decides 1
    end
    add("nominal", "nominal");
    // DR-2: 6 mV (3 LSB) beyond each end of the reach, each slicer
    for (int s = 0; s < 4; s++) begin
      add({"cal_beyond_", slicer_name[s], "_top"}, "beyond", s, top[s % 2] + 0.006);
      add({"cal_beyond_", slicer_name[s], "_bottom"}, "beyond", s, bot[s % 2] - 0.006);
    end
    // DR-2: one LSB inside each end, and +-48 mV, each slicer
    for (int s = 0; s < 4; s++) begin
      add({"cal_inside_", slicer_name[s], "_top"}, "inside", s, top[s % 2] - trim_w[s % 2][0]);
      add({"cal_inside_", slicer_name[s], "_bottom"}, "inside", s, bot[s % 2] + trim_w[s % 2][0]);
      add({"cal_48mv_", slicer_name[s], "_pos"}, "inside", s, 0.048);
      add({"cal_48mv_", slicer_name[s], "_neg"}, "inside", s, -0.048);
    end
    // DR-12: the slicer's 40 mV and the CTLE's 3 sigma (12 mV) in the same direction
    add("cal_slicer40_ctle12_ep", "inside", 0, 0.040, -0.012);
    add("cal_slicer40_ctle12_om", "inside", 3, -0.040, 0.012);
    // the landing of every trim over offsets; a parked slicer's failure keeps the last good code
    add("cal_landing_sweep", "landing");
    add("cal_parked_keeps_trim", "parked", 0, 0.020);
    // DR-4
    add("stuck0_de_do", "stuck", .e(1), .d(1), .val(0));
    add("stuck1_de_do", "stuck", .e(1), .d(1), .val(1));
    add("stuck0_de", "stuck", .e(1), .d(0), .val(0));
    add("stuck1_do", "stuck", .e(0), .d(1), .val(1));
    // DR-3, DR-11
    add("tap_msb_dead", "msb_dead", .msb(1));
    add("h1_zero", "h1", .h1_given(1), .h1(0.0));
    add("h1_negative", "h1", .h1_given(1), .h1(-0.030));
    // the margined score: the trained code follows h1; the vertical margin falls with the eye
    foreach (h1_mv[i])
      add($sformatf("h1_track_%0dmv", h1_mv[i]), "h1_track", .h1_given(1), .h1(h1_mv[i] * 1e-3));
    add("margin_vs_drive", "margin_drive", .h1_given(1), .h1(0.070));
    // an eye as wide as the 14 dB channel's on the lane (about 250 mV: the drive 1.9 times): the
    // window stays clipped at code 0 within the trims' reach; then with the drawn pair's untrimmed
    // thresholds at tt (P +5.8 mV, M +31.5 mV: the M trims land near 16, so the reach is 16 LSB)
    add("h1_track_60mv_wide_eye", "h1_track", .h1_given(1), .h1(0.060), .drv(1.9));
    add("h1_track_60mv_wide_eye_pair_offsets", "h1_track", .h1_given(1), .h1(0.060), .drv(1.9),
        .pair_p(0.0058), .pair_m(0.0315));
    // sequencer and registers
    add("timeout_cal_p", "timeout", S_CALP);
    add("timeout_train", "timeout", S_TRAIN);
    add("restart_after_fail", "restart");
    add("manual_registers", "manual");
    add("checker_count", "checker");
  endtask

  // ---- the run: +list, or one case ----
  initial begin
    string name;
    int i;
    read_params();
    make_table();
    if ($test$plusargs("list")) begin
      foreach (cases_[j]) $display("casedef %s %s", cases_[j].name, plusargs(cases_[j]));
    end else begin
      if (!$value$plusargs("case=%s", name)) $fatal(1, "logic_tb: give +list or +case=NAME");
      i = -1;
      foreach (cases_[j]) if (cases_[j].name == name) i = j;
      if (i < 0) $fatal(1, "logic_tb: no case '%s'", name);
      lane_from_plusargs();
      rst_n = 1'b0;
      #10000;
      if (!lane_is(cases_[i]))
        report(name, 0, {"the model's plusargs", plusargs(cases_[i])}, "other plusargs");
      else case (cases_[i].kind)
        "nominal":  case_nominal(name);
        "beyond":   case_beyond(name, cases_[i].s);
        "inside":   case_inside(name, cases_[i].s);
        "stuck":    case_stuck(name, cases_[i].e, cases_[i].d, cases_[i].val);
        "msb_dead": case_msb_dead(name);
        "h1":       case_h1(name);
        "timeout":  case_timeout(name, cases_[i].s);
        "restart":  case_restart(name);
        "manual":   case_manual(name);
        "checker":  case_checker(name);
        "landing":  case_landing(name);
        "parked":   case_parked(name);
        "h1_track": case_h1_track(name);
        "margin_drive": case_margin_drive(name);
        default:    $fatal(1, "logic_tb: case '%s' has no kind", name);
      endcase
      $display("phase_wc calp %0d calm %0d train %0d verify %0d", phase_max[S_CALP],
               phase_max[S_CALM], phase_max[S_TRAIN], phase_max[S_VERIFY]);
      $display("timeout_wc calp %0d calm %0d train %0d verify %0d", to_reset[S_CALP],
               to_reset[S_CALM], to_reset[S_TRAIN], to_reset[S_VERIFY]);
      $display("cases = %0d", cases);
      $display("failures = %0d", failures);
    end
    $finish;
  end
endmodule
