// rx_offset_cal: offset calibration of one slicer (the architecture, Logic; the contracts,
// "Calibration reaches one slicer"). With the input zeroed the searched slicer is bisected,
// MSB first over 6 bits, while the other three are parked at a trim end: at code 0 to search a
// P slicer (a parked slicer then decides 1), at 63 to search an M slicer (it decides 0). The
// other half's two parked slicers then give every bit the value that selects the searched slicer
// (dmux = previous ? P : M), so it decides every other bit of the stream. Each bit's slicer is
// {odd bit, previous bit 0}: even bits of the word are the even half's, odd bits the odd half's.
// (Both P slicers searched at once starve one of them: the design note "Logic: both P slicers
// searched at once starve one of them".)
//   trial:   set the bit under test, wait SETTLE words, count COUNT words of decisions;
//            a majority of ones means the threshold is still below zero: the bit stays set.
//   code 0:  never tried by the search; if it ends there, one more trial at 0, and a fail if
//            its majority is still zeros (offset beyond the trim's top reach).
//   code 63: the last trial gave ones: a fail (beyond the bottom reach).
//   parked:  the other half's two parked slicers, whose decisions select the searched one, are
//            counted; one whose decisions over the search are mostly not its parked value fails.
//            They are judged first, since a stuck one starves the search. The searched slicer's
//            own half-mate decides nothing while they are sound (every bit selects the searched
//            slicer); it is counted when the other half is searched.
// Slicers are numbered {odd half, M slicer}: 0 ep, 1 em, 2 op, 3 om.
module rx_offset_cal #(
  parameter int SETTLE = 6,  // words from a trim step to the first counted word (pipeline ~4)
  parameter int COUNT  = 8   // words counted a trial: 64 decisions of the searched slicer
) (
  input  logic        clk,          // word clock
  input  logic        rst_n,
  input  logic        start,        // pulse: begin the search of one slicer (code to 32)
  input  logic        en,           // low: abandon the search (the sequencer left it)
  input  logic [1:0]  slicer,       // the slicer searched; the others parked at code 0 (P) or 63 (M)
  input  logic [15:0] word,         // bit 0 oldest
  output logic [5:0]  code,         // trim of the searched slicer (trial, then result)
  output logic        done,         // pulse: the slicer is trimmed
  output logic        fail,         // pulse: a slicer is beyond the trim's reach
  output logic [1:0]  fail_slicer,  // which
  output logic [1:0]  fail_detail   // 1 code 0 gave zeros, 2 code 63 gave ones, 3 parked slicer
);
  typedef enum logic [1:0] {IDLE, SETTLE_W, COUNT_W, JUDGE} st_t;
  st_t               st;
  logic [3:0]        nword;     // words into the settle or count window
  logic [2:0]        bitn;      // bit under test, 5..0
  logic              zcheck;    // the extra trial at code 0 is running
  logic              last;      // last bit of the previous word: selects bit 0's slicer
  logic signed [7:0] cnt;       // searched slicer: ones minus zeros this trial
  logic signed [9:0] park [2];  // the other half's parked P and M: right minus wrong over the search
  logic              ones;      // result of the last trial

  // Per word: the votes for 1 of each slicer, 2 x (its ones) - (its decisions), from 8-bit
  // population counts over each half (a P decision follows a 1, an M decision a 0).
  logic [15:0]       prev;
  logic [7:0]        w_h [2], p_h [2];  // each half's bits, and which of them follow a 1
  logic [3:0]        a_p [2], n_p [2], a_all [2];
  logic signed [4:0] vote [4];          // index {half, M}
  logic              pv;                // the parked value: 1 while a P slicer is searched

  assign pv = !slicer[0];

  function automatic logic [3:0] pop8(input logic [7:0] v);
    pop8 = '0;
    for (int i = 0; i < 8; i++) pop8 = pop8 + 4'(v[i]);
  endfunction

  always_comb begin
    prev = {word[14:0], last};
    for (int h = 0; h < 2; h++) begin
      for (int i = 0; i < 8; i++) begin
        w_h[h][i] = word[2 * i + h];
        p_h[h][i] = prev[2 * i + h];
      end
      a_p[h]   = pop8(w_h[h] & p_h[h]);
      n_p[h]   = pop8(p_h[h]);
      a_all[h] = pop8(w_h[h]);
      vote[2 * h]     = 5'(2 * a_p[h]) - 5'(n_p[h]);                            // P
      vote[2 * h + 1] = 5'(2 * 4'(a_all[h] - a_p[h])) - 5'(4'(4'd8 - n_p[h]));  // M
    end
  end

  // The trial's result including this word's votes (the window's last word counts as it ends).
  logic signed [7:0] sum;
  logic              maj;
  assign sum = cnt + 8'(vote[slicer]);
  assign maj = sum > 0;  // a tie counts as zeros

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) last <= 1'b0;
    else        last <= word[15];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= IDLE; nword <= '0; bitn <= '0; zcheck <= 1'b0; code <= 6'd32; cnt <= '0;
      park[0] <= '0; park[1] <= '0;
      ones <= 1'b0; done <= 1'b0; fail <= 1'b0; fail_slicer <= '0; fail_detail <= '0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;
      if (start) begin
        st <= SETTLE_W; nword <= '0; bitn <= 3'd5; zcheck <= 1'b0;
        code <= 6'd32;  // MSB under test first
        park[0] <= '0; park[1] <= '0;
        fail_slicer <= '0; fail_detail <= '0;
      end else if (!en) begin
        st <= IDLE;
      end else begin
        case (st)
          SETTLE_W: begin
            nword <= nword + 4'd1;
            if (nword == 4'(SETTLE - 1)) begin st <= COUNT_W; nword <= '0; cnt <= '0; end
          end
          COUNT_W: begin
            nword <= nword + 4'd1;
            cnt   <= sum;
            for (int j = 0; j < 2; j++)
              park[j] <= pv ? park[j] + 10'(vote[{!slicer[1], 1'(j)}])
                            : park[j] - 10'(vote[{!slicer[1], 1'(j)}]);
            if (nword == 4'(COUNT - 1)) begin
              nword <= '0;
              ones  <= maj;
              if (zcheck) begin
                st <= JUDGE;
              end else begin
                code[bitn] <= maj;
                if (bitn != '0) begin
                  code[bitn - 3'd1] <= 1'b1;  // next bit under test
                  bitn <= bitn - 3'd1;
                  st   <= SETTLE_W;
                end else if ({code[5:1], maj} == '0) begin
                  zcheck <= 1'b1;             // the search ended at code 0: one more trial there
                  st     <= SETTLE_W;
                end else begin
                  st <= JUDGE;
                end
              end
            end
          end
          JUDGE: begin
            st   <= IDLE;
            fail <= 1'b1;
            if      (park[0] < 0) begin fail_slicer <= {!slicer[1], 1'b0}; fail_detail <= 2'd3; end
            else if (park[1] < 0) begin fail_slicer <= {!slicer[1], 1'b1}; fail_detail <= 2'd3; end
            else if (code == '0 && !ones)         begin fail_slicer <= slicer; fail_detail <= 2'd1; end
            else if (code == 6'd63 && ones)       begin fail_slicer <= slicer; fail_detail <= 2'd2; end
            else begin fail <= 1'b0; done <= 1'b1; end
          end
          default: ;
        endcase
      end
    end
endmodule
