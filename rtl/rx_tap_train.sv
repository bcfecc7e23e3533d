// rx_tap_train: tap training with a margined score (the architecture, Logic; DR-3, DR-11).
// Normal DFE loop, input on. A trial holds a tap code (and a margin), waits SETTLE words and
// counts PRBS7 errors over COUNT words (128 bits); it passes with none.
//   sweep:   every code 0..15 at margin 0 (the calibrated trims). Runs of passing codes are
//            followed as the sweep goes: the longest (the first of equal ones) is the window; no
//            passing code: "no window"; a second run of 2 or more codes: "window split" (DR-3).
//   narrow:  a code passes at margin k when it passes with every slicer's trim moved by +k and by
//            -k LSB from its calibrated code (moff; -k tried only after +k passed). Codes that pass
//            at margin k make the window h1 +- (eye/2 - k LSB) (h1: the middle of the two
//            conditional eyes), so raising k narrows the window about h1. While the window touches
//            code 0 or 15, or is wider than `width` codes, k rises by STEP, the last step up to
//            `reach` (the least room of the four calibrated trims, both ways), and the window's two
//            edge codes are tried at the new k, each dropped while it fails. A step that empties
//            the window is undone: the window before it stands.
//   centre:  the centre of the window (an even one: the lower middle, or the upper middle when
//            the last step that dropped a code dropped it at the top only, i.e. h1 sits in the
//            upper half); flagged when the window still touches code 0 or 15 (DR-11).
//   margin:  the vertical margin of the chosen code: the largest k (<= reach) at which it passes,
//            found MSB first over 5 bits, each trial tested; margin_reach when it passed at reach.
//   verify:  on start_verify, the centre at margin 0 for SETTLE words, then VERIFY words (1,024
//            bits, at least 8 PRBS7 periods) with no error, else "verify errors".
module rx_tap_train #(
  parameter int SETTLE = 6,   // words from a tap or trim step to the first counted word (pipeline ~5)
  parameter int COUNT  = 8,   // 128 bits a trial
  parameter int VERIFY = 64,  // 1,024 bits
  parameter int STEP   = 4    // trim LSBs a narrowing step raises the margin by (about 8 mV)
) (
  input  logic        clk,           // word clock
  input  logic        rst_n,
  input  logic        start,         // pulse: begin the sweep at code 0
  input  logic        start_verify,  // pulse: verify the chosen code
  input  logic        en,            // low: abandon (sequencer left training)
  input  logic [4:0]  errors,        // checker's count for the latest word
  input  logic [4:0]  reach,         // largest k every trim can move both ways (sequencer)
  input  logic [3:0]  width,         // narrow until the window is at most this many codes wide
  output logic [3:0]  tap,           // code in force while training
  output logic [5:0]  moff,          // offset on every trim code, two's complement: +k, -k or 0
  output logic        swept,         // pulse: a window was found and scored; tap = its centre
  output logic        done,          // pulse: verify passed
  output logic        fail,          // pulse: no window, window split or verify errors
  output logic [1:0]  fail_kind,     // 0 no window, 1 window split, 2 verify errors
  output logic [15:0] passmap,       // bit k: code k was error-free in the sweep (margin 0)
  output logic [3:0]  win_lo,        // first and last code of the window (the chosen one when done)
  output logic [3:0]  win_hi,
  output logic        win_edge,      // the chosen window touches code 0 or 15 (DR-11)
  output logic [4:0]  win_k,         // the margin (trim LSBs) the chosen window was taken at
  output logic [4:0]  margin,        // the chosen code's vertical margin (trim LSBs)
  output logic        margin_reach   // it passed at the trims' reach: the margin is at least that
);
  typedef enum logic [3:0] {IDLE, T_SETTLE, T_COUNT, JUDGE, NARROW, CENTRE, SAR, FINISH,
                            VSETTLE, VCOUNT} st_t;
  typedef enum logic [1:0] {PH_SWEEP, PH_LO, PH_HI, PH_MARGIN} ph_t;
  st_t        st;
  ph_t        ph;         // what the running trial is for; it also picks the code on the pins
  logic [6:0] nword;      // words into a window (up to VERIFY)
  logic       erred;      // an error was seen in this window
  logic [3:0] code;       // the sweep's code, then the chosen code
  // the sweep's runs of passing codes
  logic [3:0] cur_lo;
  logic [4:0] cur_len;
  logic [4:0] best_len;   // the longest run so far; it starts at lo
  logic [1:0] n_long;     // runs of 2 or more codes so far (saturates at 2)
  // the margined score
  logic       mact;       // a margined trial runs: the trims carry the offset
  logic       neg;        // the trial at -k (after +k passed)
  logic [4:0] k;          // margin of the trial (trim LSBs)
  logic [3:0] lo, hi;     // the window at margin k
  logic [3:0] lo_s;       // lo before this step (a step that empties the window moved lo only)
  logic [4:0] k_s;        // and the margin before it
  logic       dl, dh;     // this step dropped a code at the bottom, at the top
  logic       up;         // take the upper middle of an even window
  logic [2:0] bitn;       // margin search: bit under test
  logic [4:0] mres;       // margin search: largest k passed so far (the margin when done)

  // The trial's code: the window's edge under test while narrowing, else the code register.
  assign tap = (ph == PH_LO) ? lo : (ph == PH_HI) ? hi : code;

  // The code just counted, and the run it closes or extends (sweep).
  logic       pass;
  logic [4:0] run_len;
  logic [3:0] run_lo;
  logic       closes;
  assign pass    = !erred && (errors == '0);
  assign run_len = pass ? cur_len + 5'd1 : cur_len;
  assign run_lo  = (pass && cur_len == '0) ? code : cur_lo;
  assign closes  = !pass || (code == 4'd15);

  // The window's centre and edge flag; narrowing is over when the window lies off both ends and
  // within the width, or when the margin stands at the reach (the last step goes up to it).
  logic [3:0] centre;
  logic       edge_w;
  logic [5:0] k_step;
  logic [4:0] k_next;
  logic       narrow_done;
  logic [4:0] trial;      // margin search: the next k to try
  assign centre      = lo + ((hi - lo) >> 1) + {3'd0, up & (hi[0] ^ lo[0])};
  assign edge_w      = (lo == '0) || (hi == 4'd15);
  assign k_step      = {1'b0, k} + 6'(STEP);
  assign k_next      = (k_step > {1'b0, reach}) ? reach : k_step[4:0];
  assign narrow_done = (!edge_w && (hi - lo) < width) || k >= reach;
  assign trial       = mres | (5'd1 << bitn);

  assign moff   = !mact ? 6'd0 : neg ? -{1'b0, k} : {1'b0, k};
  assign win_lo = lo;
  assign win_hi = hi;
  assign margin = mres;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= IDLE; ph <= PH_SWEEP; nword <= '0; erred <= 1'b0; code <= '0;
      cur_lo <= '0; cur_len <= '0; best_len <= '0; n_long <= '0;
      mact <= 1'b0; neg <= 1'b0; k <= '0; lo <= '0; hi <= '0; lo_s <= '0; k_s <= '0;
      dl <= 1'b0; dh <= 1'b0; up <= 1'b0; bitn <= '0; mres <= '0;
      passmap <= '0; win_edge <= 1'b0; win_k <= '0; margin_reach <= 1'b0;
      swept <= 1'b0; done <= 1'b0; fail <= 1'b0; fail_kind <= '0;
    end else begin
      swept <= 1'b0;
      done  <= 1'b0;
      fail  <= 1'b0;
      if (start) begin
        st <= T_SETTLE; ph <= PH_SWEEP; nword <= '0; code <= '0;
        cur_lo <= '0; cur_len <= '0; best_len <= '0; n_long <= '0;
        mact <= 1'b0; neg <= 1'b0; k <= '0; up <= 1'b0; lo <= '0; hi <= '0; mres <= '0;
        passmap <= '0; win_edge <= 1'b0; win_k <= '0; margin_reach <= 1'b0; fail_kind <= '0;
      end else if (start_verify) begin
        st <= VSETTLE; nword <= '0; mact <= 1'b0;
      end else if (!en) begin
        st <= IDLE; mact <= 1'b0;
      end else begin
        case (st)
          T_SETTLE: begin
            nword <= nword + 7'd1;
            if (nword == 7'(SETTLE - 1)) begin st <= T_COUNT; nword <= '0; erred <= 1'b0; end
          end
          T_COUNT: begin
            nword <= nword + 7'd1;
            if (errors != '0) erred <= 1'b1;
            if (nword == 7'(COUNT - 1)) begin
              nword <= '0;
              st    <= T_SETTLE;               // the next trial, unless a case below says otherwise
              if (ph == PH_SWEEP) begin
                passmap[code] <= pass;
                cur_lo        <= run_lo;
                cur_len       <= closes ? 5'd0 : run_len;
                if (closes) begin
                  if (run_len >= 5'd2 && n_long != 2'd2) n_long <= n_long + 2'd1;
                  if (run_len > best_len) begin lo <= run_lo; best_len <= run_len; end
                end
                if (code == 4'd15) st <= JUDGE;
                else code <= code + 4'd1;
              end else if (pass && !neg) begin
                neg <= 1'b1;                   // +k passed: the same code at -k
              end else begin
                neg <= 1'b0;
                case (ph)
                  PH_LO:
                    if (pass) begin
                      if (lo == hi) begin st <= NARROW; if (dl) up <= 1'b0; end
                      else ph <= PH_HI;
                    end else begin
                      dl <= 1'b1;
                      if (lo == hi) begin      // the step emptied the window: undo it
                        lo <= lo_s; k <= k_s; st <= CENTRE;
                      end else lo <= lo + 4'd1;
                    end
                  PH_HI:
                    if (pass) begin
                      st <= NARROW;
                      if (dl || dh) up <= dh && !dl;
                    end else begin
                      hi <= hi - 4'd1;
                      dh <= 1'b1;
                      if (hi - 4'd1 == lo) begin st <= NARROW; up <= !dl; end
                    end
                  default: begin               // PH_MARGIN
                    if (pass) mres <= k;
                    st <= SAR;
                    if (bitn == '0) st <= FINISH;
                    else bitn <= bitn - 3'd1;
                  end
                endcase
              end
            end
          end
          JUDGE: begin                         // the sweep's window: the longest run
            hi <= 4'(lo + best_len - 5'd1);
            st <= NARROW;
          end
          NARROW:
            if (best_len == '0) begin
              st <= IDLE; fail <= 1'b1; fail_kind <= 2'd0; code <= '0;
            end else if (n_long == 2'd2) begin
              st <= IDLE; fail <= 1'b1; fail_kind <= 2'd1; code <= centre; win_edge <= edge_w;
            end else if (narrow_done) st <= CENTRE;
            else begin
              lo_s <= lo; k_s <= k; k <= k_next;
              dl <= 1'b0; dh <= 1'b0; neg <= 1'b0; mact <= 1'b1;
              ph <= PH_LO; st <= T_SETTLE;
            end
          CENTRE: begin
            code     <= centre;
            win_edge <= edge_w;
            win_k    <= k;
            bitn     <= 3'd4;
            ph       <= PH_MARGIN;
            st       <= SAR;
          end
          SAR:                                 // the next trial of the margin search, if in reach
            if (trial <= reach) begin
              k <= trial; neg <= 1'b0; mact <= 1'b1; st <= T_SETTLE;
            end else if (bitn == '0) st <= FINISH;
            else bitn <= bitn - 3'd1;
          FINISH: begin
            margin_reach <= mres == reach;
            k            <= '0;
            mact         <= 1'b0;
            swept        <= 1'b1;
            st           <= IDLE;
          end
          VSETTLE: begin
            nword <= nword + 7'd1;
            if (nword == 7'(SETTLE - 1)) begin st <= VCOUNT; nword <= '0; erred <= 1'b0; end
          end
          VCOUNT: begin
            nword <= nword + 7'd1;
            if (errors != '0) erred <= 1'b1;
            if (nword == 7'(VERIFY - 1)) begin
              st <= IDLE;
              if (pass) done <= 1'b1;
              else begin fail <= 1'b1; fail_kind <= 2'd2; end
            end
          end
          default: ;
        endcase
      end
    end
endmodule
