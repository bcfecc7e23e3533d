// rx_sequencer: reset -> cal P -> cal M -> train -> verify -> run (the architecture, Logic).
// Cal P searches ep, then op; cal M searches em, then om (one slicer at a time: the design note
// "Logic: both P slicers searched at once starve one of them"). Every state but idle, run and
// fail has a time-out in word clocks (from the registers); a failure or a time-out latches its
// cause and the state it happened in, and stops in fail. It also chooses what the lane's pins see:
// the searched trim, the parked trims and zero = 1 in calibration; in training the trained tap and
// every trim moved by the training's margin offset from its calibrated code (the register); the
// registers' values otherwise (and always in manual mode). A calibration failure writes the
// searched slicer's register only when the failure is that slicer's own (its search ended at a
// trim end): when a parked slicer fails, the searched one keeps its last good code.
module rx_sequencer (
  input  logic        clk,          // word clock
  input  logic        rst_n,
  // control (registers)
  input  logic        start,        // pulse: (re)start from cal P, unless manual
  input  logic        manual,       // pins from the registers; the sequence stays idle
  input  logic        autostart,    // leave idle by itself once after reset
  input  logic        zero_man,     // zero in manual mode
  input  logic [15:0] to_calp, to_calm, to_train, to_verify,
  // register values
  input  logic [5:0]  reg_ep, reg_em, reg_op, reg_om,
  input  logic [3:0]  reg_tap,
  // offset calibration
  output logic        cal_start,
  output logic        cal_en,
  output logic [1:0]  cal_slicer_sel,  // the slicer searched, {odd half, M}
  input  logic [5:0]  cal_code,
  input  logic        cal_ok, cal_bad,
  input  logic [1:0]  cal_slicer, cal_detail,
  // tap training
  output logic        train_start, verify_start, train_en,
  input  logic [3:0]  train_tap,
  input  logic [5:0]  train_moff,   // margin offset on every trim in training (two's complement)
  output logic [4:0]  trim_reach,   // how far every calibrated trim can move both ways (LSB)
  input  logic        train_swept, train_ok, train_bad,
  input  logic [1:0]  train_kind,
  // results to write into the registers
  output logic        wr_trim,      // a slicer's search ended: its code goes to its register
  output logic [1:0]  wr_slicer,    // which register (the search's slicer, kept past the next start)
  output logic        wr_tap,       // the sweep ended: its tap goes to the tap register
  // state and outcome
  output logic [2:0]  state,
  output logic [3:0]  cause,        // see the causes below
  output logic [1:0]  detail,       // calibration failures: which end, or parked
  output logic [2:0]  fail_state,   // the state the failure or time-out happened in
  output logic        cal_done, train_done, fail,
  output logic        run_entry,    // pulse: entering run (the error count restarts)
  output logic [15:0] cycles,       // word clocks from the start of cal P to run (saturating)
  // pins of the lane
  output logic        zero,
  output logic [5:0]  trim_ep, trim_em, trim_op, trim_om,
  output logic [3:0]  tap
);
  localparam logic [2:0] IDLE = 3'd0, CALP = 3'd1, CALM = 3'd2, TRAIN = 3'd3, VERIFY = 3'd4,
                         RUN = 3'd5, FAIL = 3'd6;
  // Fail causes; 1..4 are calibration failures of ep, em, op, om (1 + {odd half, M slicer}).
  localparam logic [3:0] C_NONE = 4'd0, C_NO_WINDOW = 4'd5, C_SPLIT = 4'd6, C_VERIFY = 4'd7,
                         C_TIMEOUT = 4'd8;

  logic        first;    // set by reset: autostart not used yet
  logic [15:0] tcount;   // word clocks in this state
  logic [15:0] limit;
  logic        timed, go;

  always_comb
    case (state)
      CALP:    limit = to_calp;
      CALM:    limit = to_calm;
      TRAIN:   limit = to_train;
      VERIFY:  limit = to_verify;
      default: limit = '1;
    endcase
  assign timed = (state == CALP || state == CALM || state == TRAIN || state == VERIFY)
                 && tcount >= limit;
  assign go    = !manual && (start || (first && autostart && state == IDLE));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE; first <= 1'b1; tcount <= '0; cycles <= '0;
      cause <= C_NONE; detail <= '0; fail_state <= IDLE;
      cal_done <= 1'b0; train_done <= 1'b0; fail <= 1'b0;
      cal_start <= 1'b0; cal_slicer_sel <= '0; train_start <= 1'b0; verify_start <= 1'b0;
      wr_trim <= 1'b0; wr_slicer <= '0; wr_tap <= 1'b0; run_entry <= 1'b0;
    end else begin
      cal_start <= 1'b0; train_start <= 1'b0; verify_start <= 1'b0;
      wr_trim <= 1'b0; wr_tap <= 1'b0; run_entry <= 1'b0;
      tcount <= tcount + 16'd1;
      if (state != IDLE && state != RUN && state != FAIL && cycles != '1) cycles <= cycles + 16'd1;
      if (manual) begin
        state <= IDLE; first <= 1'b0;
      end else if (go) begin
        state <= CALP; first <= 1'b0; tcount <= '0; cycles <= 16'd1;
        cause <= C_NONE; detail <= '0; fail_state <= IDLE;
        cal_done <= 1'b0; train_done <= 1'b0; fail <= 1'b0;
        cal_start <= 1'b1; cal_slicer_sel <= 2'd0;  // ep first
      end else if (timed) begin
        fail_state <= state; state <= FAIL; fail <= 1'b1; cause <= C_TIMEOUT;
      end else begin
        case (state)
          CALP, CALM:
            if (cal_ok || cal_bad) begin
              // a parked slicer's failure leaves the searched slicer's register as it was
              wr_trim <= cal_ok || cal_slicer == cal_slicer_sel; wr_slicer <= cal_slicer_sel;
              if (cal_bad) begin
                fail_state <= state; state <= FAIL; fail <= 1'b1;
                cause <= 4'd1 + {2'b00, cal_slicer}; detail <= cal_detail;
              end else if (!cal_slicer_sel[1]) begin          // even half done: the odd one
                cal_start <= 1'b1; cal_slicer_sel <= cal_slicer_sel | 2'b10;
              end else if (state == CALP) begin               // op done: em next
                state <= CALM; tcount <= '0; cal_start <= 1'b1; cal_slicer_sel <= 2'd1;
              end else begin                                  // om done
                state <= TRAIN; tcount <= '0; cal_done <= 1'b1; train_start <= 1'b1;
              end
            end
          TRAIN:
            if (train_swept) begin
              wr_tap <= 1'b1; state <= VERIFY; tcount <= '0; verify_start <= 1'b1;
            end else if (train_bad) begin
              wr_tap <= 1'b1; fail_state <= state; state <= FAIL; fail <= 1'b1;
              cause <= (train_kind == 2'd1) ? C_SPLIT : C_NO_WINDOW;
            end
          VERIFY:
            if (train_ok) begin
              state <= RUN; train_done <= 1'b1; run_entry <= 1'b1;
            end else if (train_bad) begin
              fail_state <= state; state <= FAIL; fail <= 1'b1; cause <= C_VERIFY;
            end
          default: ;
        endcase
      end
    end

  assign cal_en   = (state == CALP || state == CALM);
  assign train_en = (state == TRAIN || state == VERIFY);

  // Pins. In calibration the searched slicer takes the search's code, the other three are
  // parked at 0 (cal P: they decide 1) or 63 (cal M: they decide 0); the tap at 0 and the input
  // zeroed throughout.
  logic [5:0] park;
  assign park = (state == CALM) ? 6'd63 : 6'd0;

  // The training's reach: the room of the calibrated trims both ways, min(code, 63 - code), the
  // least of the four (63 - code is the code inverted; the room is at most 31).
  function automatic logic [4:0] room(input logic [5:0] c);
    return c[4:0] ^ {5{c[5]}};
  endfunction
  logic [4:0] r_e, r_o;
  assign r_e        = (room(reg_ep) < room(reg_em)) ? room(reg_ep) : room(reg_em);
  assign r_o        = (room(reg_op) < room(reg_om)) ? room(reg_op) : room(reg_om);
  assign trim_reach = (r_e < r_o) ? r_e : r_o;

  // Outside calibration every trim is its register plus the training's margin offset, which is
  // 0 but in training (a margined trial).
  logic [5:0] moff;
  assign moff = (train_en && !manual) ? train_moff : 6'd0;

  always_comb begin
    zero    = manual ? zero_man : cal_en;
    trim_ep = reg_ep + moff;
    trim_em = reg_em + moff;
    trim_op = reg_op + moff;
    trim_om = reg_om + moff;
    tap     = reg_tap;
    if (!manual) begin
      if (cal_en) begin
        trim_ep = (cal_slicer_sel == 2'd0) ? cal_code : park;
        trim_em = (cal_slicer_sel == 2'd1) ? cal_code : park;
        trim_op = (cal_slicer_sel == 2'd2) ? cal_code : park;
        trim_om = (cal_slicer_sel == 2'd3) ? cal_code : park;
        tap     = '0;
      end else if (train_en) begin
        tap     = train_tap;
      end
    end
  end
endmodule
