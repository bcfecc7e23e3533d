// rx_tap_train: tap training (the architecture, Logic; DR-3, DR-11). Normal DFE loop, input on.
//   sweep:  for tap 0..15, wait SETTLE words, then count PRBS7 errors over COUNT words
//           (128 bits); a code passes with none. Runs of passing codes are followed as the sweep
//           goes: the longest (the first of equal ones) and how many runs have 2 or more codes.
//   judge:  no passing code: "no window"; a second run of 2 or more codes: "window split";
//           else the centre of the longest run (the lower middle of an even run), flagged
//           when the run touches code 0 or 15.
//   verify: on start_verify, the centre for SETTLE words, then VERIFY words (1,024 bits, at
//           least 8 PRBS7 periods) with no error, else "verify errors".
module rx_tap_train #(
  parameter int SETTLE = 6,   // words from a tap step to the first counted word (pipeline ~5)
  parameter int COUNT  = 8,   // 128 bits a code
  parameter int VERIFY = 64   // 1,024 bits
) (
  input  logic        clk,           // word clock
  input  logic        rst_n,
  input  logic        start,         // pulse: begin the sweep at code 0
  input  logic        start_verify,  // pulse: verify the chosen code
  input  logic        en,            // low: abandon (sequencer left training)
  input  logic [4:0]  errors,        // checker's count for the latest word
  output logic [3:0]  tap,           // code in force while training
  output logic        swept,         // pulse: sweep ended with a window; tap = its centre
  output logic        done,          // pulse: verify passed
  output logic        fail,          // pulse: no window, window split or verify errors
  output logic [1:0]  fail_kind,     // 0 no window, 1 window split, 2 verify errors
  output logic [15:0] passmap,       // bit k: code k was error-free
  output logic [3:0]  win_lo,        // first and last code of the chosen run
  output logic [3:0]  win_hi,
  output logic        win_edge       // the chosen run touches code 0 or 15 (DR-11)
);
  typedef enum logic [2:0] {IDLE, SETTLE_W, COUNT_W, JUDGE, VSETTLE, VCOUNT} st_t;
  st_t        st;
  logic [6:0] nword;      // words into a window (up to VERIFY)
  logic       erred;      // an error was seen in this window
  logic [3:0] cur_lo;     // run of passing codes being followed
  logic [4:0] cur_len;
  logic [3:0] best_lo;    // longest run so far
  logic [4:0] best_len;
  logic [1:0] n_long;     // runs of 2 or more codes so far (saturates at 2)

  // The code just counted, and the run it closes or extends.
  logic       pass;
  logic [4:0] run_len;
  logic [3:0] run_lo;
  logic       closes;
  assign pass    = !erred && (errors == '0);
  assign run_len = pass ? cur_len + 5'd1 : cur_len;
  assign run_lo  = (pass && cur_len == '0) ? tap : cur_lo;
  assign closes  = !pass || (tap == 4'd15);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= IDLE; nword <= '0; erred <= 1'b0; tap <= '0;
      cur_lo <= '0; cur_len <= '0; best_lo <= '0; best_len <= '0; n_long <= '0;
      passmap <= '0; win_lo <= '0; win_hi <= '0; win_edge <= 1'b0;
      swept <= 1'b0; done <= 1'b0; fail <= 1'b0; fail_kind <= '0;
    end else begin
      swept <= 1'b0;
      done  <= 1'b0;
      fail  <= 1'b0;
      if (start) begin
        st <= SETTLE_W; nword <= '0; tap <= '0;
        cur_lo <= '0; cur_len <= '0; best_lo <= '0; best_len <= '0; n_long <= '0;
        passmap <= '0; win_lo <= '0; win_hi <= '0; win_edge <= 1'b0; fail_kind <= '0;
      end else if (start_verify) begin
        st <= VSETTLE; nword <= '0;
      end else if (!en) begin
        st <= IDLE;
      end else begin
        case (st)
          SETTLE_W: begin
            nword <= nword + 7'd1;
            if (nword == 7'(SETTLE - 1)) begin st <= COUNT_W; nword <= '0; erred <= 1'b0; end
          end
          COUNT_W: begin
            nword <= nword + 7'd1;
            if (errors != '0) erred <= 1'b1;
            if (nword == 7'(COUNT - 1)) begin
              nword        <= '0;
              passmap[tap] <= pass;
              cur_lo       <= run_lo;
              cur_len      <= closes ? 5'd0 : run_len;
              if (closes) begin
                if (run_len >= 5'd2 && n_long != 2'd2) n_long <= n_long + 2'd1;
                if (run_len > best_len) begin best_lo <= run_lo; best_len <= run_len; end
              end
              if (tap == 4'd15) st <= JUDGE;
              else begin tap <= tap + 4'd1; st <= SETTLE_W; end
            end
          end
          JUDGE: begin
            st       <= IDLE;
            win_lo   <= best_lo;
            win_hi   <= 4'(best_lo + best_len - 5'd1);
            win_edge <= (best_len != '0) && (best_lo == '0 || best_lo + best_len == 5'd16);
            tap      <= 4'(best_lo + ((best_len - 5'd1) >> 1));
            if (best_len == '0) begin
              fail <= 1'b1; fail_kind <= 2'd0; tap <= '0;
            end else if (n_long == 2'd2) begin
              fail <= 1'b1; fail_kind <= 2'd1;
            end else begin
              swept <= 1'b1;
            end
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
