// rx_regs: the register block on the word clock. Address map (16-bit registers; reads of an
// unmapped address give 0; writes to read-only registers are ignored):
//   0x00 CTRL     rw  [0] START (write 1: (re)start, reads 0)  [1] MANUAL  [2] ZERO (manual)
//                     [3] CLEAR (write 1: error count to 0, reads 0)  [4] AUTOSTART (reset 1)
//   0x01 STATUS   ro  [2:0] state  [3] cal_done  [4] train_done  [5] fail  [6] lock
//                     [7] window touches code 0 or 15
//   0x02 FAULT    ro  [3:0] cause  [5:4] detail  [10:8] state the failure happened in
//   0x03 TRIM_EP  rw in manual mode  [5:0]     0x04 TRIM_EM     0x05 TRIM_OP     0x06 TRIM_OM
//   0x07 TAP      rw in manual mode  [3:0]
//   0x08 ERRCNT   ro  PRBS7 errors, saturating at 0xFFFF; cleared by CLEAR and on entering run
//   0x09 PASSMAP  ro  bit k: tap code k was error-free in the sweep
//   0x0A WINDOW   ro  [3:0] first code of the chosen run  [7:4] last code  [11:8] tap chosen
//   0x0B CYCLES   ro  word clocks from the start of cal P to run (saturating)
//   0x0C TO_CALP  rw  time-out of cal P in word clocks     0x0D TO_CALM     0x0E TO_TRAIN
//   0x0F TO_VERIFY rw
//   0x10 MARGIN   ro  [4:0] the trained code's vertical margin in trim LSBs (every trim moved by
//                     +-margin still gave no error)  [5] it passed at the trims' reach (a lower
//                     bound)  [12:8] the margin the chosen window was taken at
//   0x11 TRAIN_W  rw  [3:0] training narrows the window until it is at most this many codes wide
//                     and off both ends of the range (reset 3)
// Time-outs at reset, 2,000 word clocks together (the architecture's design target for a failing
// lane): cal P and cal M 240 each (a state searches two slicers, 6 trials of 14 words each, 7 with
// the extra trial at code 0: 174..202), train 1,400 (the longest training counted from its state
// machine, every narrowing step, code dropped and margin trial, about 1,260), verify 100 (72).
// The design note "Logic: the sequencer's time-outs over the design target" has the phases seen.
module rx_regs (
  input  logic        clk,         // word clock
  input  logic        rst_n,
  // the register port, synchronous to the word clock; read data is combinational
  input  logic [4:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  // control
  output logic        start, manual, zero_man, autostart,
  output logic [15:0] to_calp, to_calm, to_train, to_verify,
  output logic [3:0]  train_w,     // TRAIN_W
  // trims and tap: written by the port in manual mode, by the sequence at the end of each phase
  output logic [5:0]  trim_ep, trim_em, trim_op, trim_om,
  output logic [3:0]  tap,
  input  logic        wr_trim, wr_tap,
  input  logic [1:0]  wr_slicer,   // {odd half, M}
  input  logic [5:0]  cal_code,
  input  logic [3:0]  train_tap,
  // status
  input  logic [2:0]  state, fail_state,
  input  logic        cal_done, train_done, fail, lock, win_edge,
  input  logic [3:0]  cause,
  input  logic [1:0]  detail,
  input  logic [15:0] passmap,
  input  logic [3:0]  win_lo, win_hi,
  input  logic [15:0] cycles,
  input  logic [4:0]  margin, win_k,
  input  logic        margin_reach,
  input  logic [4:0]  errors,      // checker's count for the latest word
  input  logic        run_entry
);
  localparam logic [4:0] A_CTRL = 5'h00, A_STATUS = 5'h01, A_FAULT = 5'h02, A_TRIM_EP = 5'h03,
                         A_TRIM_EM = 5'h04, A_TRIM_OP = 5'h05, A_TRIM_OM = 5'h06, A_TAP = 5'h07,
                         A_ERRCNT = 5'h08, A_PASSMAP = 5'h09, A_WINDOW = 5'h0A, A_CYCLES = 5'h0B,
                         A_TO_CALP = 5'h0C, A_TO_CALM = 5'h0D, A_TO_TRAIN = 5'h0E,
                         A_TO_VERIFY = 5'h0F, A_MARGIN = 5'h10, A_TRAIN_W = 5'h11;

  logic        clear;
  logic [15:0] errcnt;
  logic [16:0] errsum;
  logic        wmanual;  // a trim or tap write is taken in manual mode only

  assign wmanual = we && manual;
  assign errsum  = {1'b0, errcnt} + {12'd0, errors};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start <= 1'b0; clear <= 1'b0; manual <= 1'b0; zero_man <= 1'b0; autostart <= 1'b1;
      to_calp <= 16'd240; to_calm <= 16'd240; to_train <= 16'd1400; to_verify <= 16'd100;
      train_w <= 4'd3;
      trim_ep <= 6'd32; trim_em <= 6'd32; trim_op <= 6'd32; trim_om <= 6'd32; tap <= '0;
      errcnt <= '0;
    end else begin
      start <= we && addr == A_CTRL && wdata[0];
      clear <= we && addr == A_CTRL && wdata[3];
      if (we) begin
        case (addr)
          A_CTRL:      {autostart, zero_man, manual} <= {wdata[4], wdata[2], wdata[1]};
          A_TO_CALP:   to_calp   <= wdata;
          A_TO_CALM:   to_calm   <= wdata;
          A_TO_TRAIN:  to_train  <= wdata;
          A_TO_VERIFY: to_verify <= wdata;
          A_TRAIN_W:   train_w   <= wdata[3:0];
          default: ;
        endcase
      end
      if (wmanual && addr == A_TRIM_EP) trim_ep <= wdata[5:0];
      if (wmanual && addr == A_TRIM_EM) trim_em <= wdata[5:0];
      if (wmanual && addr == A_TRIM_OP) trim_op <= wdata[5:0];
      if (wmanual && addr == A_TRIM_OM) trim_om <= wdata[5:0];
      if (wmanual && addr == A_TAP)     tap     <= wdata[3:0];
      if (wr_trim && wr_slicer == 2'd0) trim_ep <= cal_code;
      if (wr_trim && wr_slicer == 2'd1) trim_em <= cal_code;
      if (wr_trim && wr_slicer == 2'd2) trim_op <= cal_code;
      if (wr_trim && wr_slicer == 2'd3) trim_om <= cal_code;
      if (wr_tap) tap <= train_tap;
      if (clear || run_entry) errcnt <= '0;
      else                    errcnt <= errsum[16] ? 16'hFFFF : errsum[15:0];
    end

  always_comb
    case (addr)
      A_CTRL:      rdata = {11'd0, autostart, 1'b0, zero_man, manual, 1'b0};
      A_STATUS:    rdata = {8'd0, win_edge, lock, fail, train_done, cal_done, state};
      A_FAULT:     rdata = {5'd0, fail_state, 2'd0, detail, cause};
      A_TRIM_EP:   rdata = {10'd0, trim_ep};
      A_TRIM_EM:   rdata = {10'd0, trim_em};
      A_TRIM_OP:   rdata = {10'd0, trim_op};
      A_TRIM_OM:   rdata = {10'd0, trim_om};
      A_TAP:       rdata = {12'd0, tap};
      A_ERRCNT:    rdata = errcnt;
      A_PASSMAP:   rdata = passmap;
      A_WINDOW:    rdata = {4'd0, tap, win_hi, win_lo};
      A_CYCLES:    rdata = cycles;
      A_TO_CALP:   rdata = to_calp;
      A_TO_CALM:   rdata = to_calm;
      A_TO_TRAIN:  rdata = to_train;
      A_TO_VERIFY: rdata = to_verify;
      A_MARGIN:    rdata = {3'd0, win_k, 2'd0, margin_reach, margin};
      A_TRAIN_W:   rdata = {12'd0, train_w};
      default:     rdata = '0;
    endcase
endmodule
