// rx_prbs7_check: self-synchronising PRBS7 checker (x^7 + x^6 + 1), 16 bits a word clock.
// Every bit is predicted from the two received bits 6 and 7 before it (b[n] = b[n-6] ^ b[n-7]),
// the last 7 bits of the previous word standing in for bits before bit 0. One wrong bit counts
// up to three errors (itself and the two bits it predicts), as in any self-synchronising checker.
// A stuck stream predicts itself, so the word's ones are counted too: any 16 bits of PRBS7 hold
// 3 to 11 ones; a word outside that counts 16 errors and loss of lock (DR-4).
module rx_prbs7_check (
  input  logic        clk,      // word clock
  input  logic        rst_n,
  input  logic [15:0] word,     // bit 0 oldest
  output logic [4:0]  errors,   // errors in the word taken at the last edge, 0..16
  output logic        lock      // the last word was error-free and balanced
);
  logic [6:0]  hist;  // bits 9..15 of the previous word
  logic [22:0] ext;   // ext[j + 7] = word[j]; ext[0..6] = previous word's bits 9..15
  logic [15:0] miss;
  logic [4:0]  nmiss, nones;
  logic        unbalanced;

  assign ext = {word, hist};

  always_comb begin
    nmiss = '0;
    nones = '0;
    for (int i = 0; i < 16; i++) begin
      miss[i] = ext[i + 7] ^ ext[i + 1] ^ ext[i];  // bit i against bits i-6 and i-7
      nmiss   = nmiss + 5'(miss[i]);
      nones   = nones + 5'(word[i]);
    end
  end

  assign unbalanced = (nones < 5'd3) || (nones > 5'd11);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hist   <= '0;
      errors <= '0;
      lock   <= 1'b0;
    end else begin
      hist   <= word[15:9];
      errors <= unbalanced ? 5'd16 : nmiss;
      lock   <= !unbalanced && (nmiss == '0);
    end
endmodule
