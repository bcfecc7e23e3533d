// rx_core: the logic of the rx2g lane (the architecture, Logic). Wiring only: the 2:1 stage on
// ck250, and on the word clock the register block, the PRBS7 checker, offset calibration, tap
// training (with its margined score), the sequencer and the tap's thermometer decoder. Ports as
// the contracts fix them; dodd is the architecture's do[3:0] (do is a keyword).
module rx_core (
  input  logic        ck250,
  input  logic        rst_n,
  input  logic [3:0]  de,
  input  logic [3:0]  dodd,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [15:0] word,
  output logic        word_clk,
  output logic        zero,
  output logic [15:1] tapt,
  output logic [5:0]  trim_ep,
  output logic [5:0]  trim_em,
  output logic [5:0]  trim_op,
  output logic [5:0]  trim_om,
  output logic        cal_done,
  output logic        train_done,
  output logic        fail
);
  logic        rst_w_n;                 // reset of the word-clock domain
  logic [15:0] word_c;                  // the last two halves taken on ck250, {later, earlier}
  logic [4:0]  errors;
  logic        lock;
  logic        start, manual, zero_man, autostart;
  logic [15:0] to_calp, to_calm, to_train, to_verify;
  logic [3:0]  train_w;
  logic [5:0]  reg_ep, reg_em, reg_op, reg_om;
  logic [3:0]  reg_tap, tap;
  logic        cal_start, cal_en, cal_ok, cal_bad;
  logic [5:0]  cal_code;
  logic [1:0]  cal_slicer_sel, cal_slicer, cal_detail;
  logic        train_start, verify_start, train_en, train_swept, train_ok, train_bad;
  logic [1:0]  train_kind;
  logic [3:0]  train_tap, win_lo, win_hi;
  logic [5:0]  train_moff;
  logic [4:0]  trim_reach, margin, win_k;
  logic        margin_reach;
  logic [15:0] passmap, cycles;
  logic        win_edge;
  logic        wr_trim, wr_tap, run_entry;
  logic [1:0]  wr_slicer;
  logic [2:0]  state, fail_state;
  logic [3:0]  cause;
  logic [1:0]  detail;

  rx_deser2 u_deser2 (
    .ck250, .rst_n, .de, .dodd, .word_clk, .word_c);

  rx_reset_sync u_rst_w (
    .clk(word_clk), .rst_n, .rst_sync_n(rst_w_n));

  // The word, retaken on the word clock: the output and the checker's and calibration's input.
  always_ff @(posedge word_clk or negedge rst_w_n)
    if (!rst_w_n) word <= '0;
    else          word <= word_c;

  rx_prbs7_check u_check (
    .clk(word_clk), .rst_n(rst_w_n), .word, .errors, .lock);

  rx_regs u_regs (
    .clk(word_clk), .rst_n(rst_w_n),
    .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .start, .manual, .zero_man, .autostart, .to_calp, .to_calm, .to_train, .to_verify, .train_w,
    .trim_ep(reg_ep), .trim_em(reg_em), .trim_op(reg_op), .trim_om(reg_om), .tap(reg_tap),
    .wr_trim, .wr_tap, .wr_slicer, .cal_code, .train_tap,
    .state, .fail_state, .cal_done, .train_done, .fail, .lock, .win_edge, .cause, .detail,
    .passmap, .win_lo, .win_hi, .cycles, .margin, .win_k, .margin_reach, .errors, .run_entry);

  rx_offset_cal u_cal (
    .clk(word_clk), .rst_n(rst_w_n), .start(cal_start), .en(cal_en), .slicer(cal_slicer_sel),
    .word, .code(cal_code), .done(cal_ok), .fail(cal_bad),
    .fail_slicer(cal_slicer), .fail_detail(cal_detail));

  rx_tap_train u_train (
    .clk(word_clk), .rst_n(rst_w_n), .start(train_start), .start_verify(verify_start),
    .en(train_en), .errors, .reach(trim_reach), .width(train_w), .tap(train_tap),
    .moff(train_moff), .swept(train_swept), .done(train_ok), .fail(train_bad),
    .fail_kind(train_kind), .passmap, .win_lo, .win_hi, .win_edge, .win_k, .margin, .margin_reach);

  rx_sequencer u_seq (
    .clk(word_clk), .rst_n(rst_w_n),
    .start, .manual, .autostart, .zero_man, .to_calp, .to_calm, .to_train, .to_verify,
    .reg_ep, .reg_em, .reg_op, .reg_om, .reg_tap,
    .cal_start, .cal_en, .cal_slicer_sel, .cal_code, .cal_ok, .cal_bad,
    .cal_slicer, .cal_detail,
    .train_start, .verify_start, .train_en, .train_tap, .train_moff, .trim_reach,
    .train_swept, .train_ok, .train_bad,
    .train_kind,
    .wr_trim, .wr_slicer, .wr_tap,
    .state, .cause, .detail, .fail_state, .cal_done, .train_done, .fail, .run_entry, .cycles,
    .zero, .trim_ep, .trim_em, .trim_op, .trim_om, .tap);

  rx_tap_therm u_therm (
    .clk(word_clk), .rst_n(rst_w_n), .code(tap), .tapt);
endmodule
