// rx_deser2: the 2:1 stage. Takes the even and odd 4-bit halves on the falling edge of ck250
// (the architecture, Critical timing: the deserialisers load near ck250's rising edge, so the
// falling edge cannot race them) into w8, in the contract's order, and keeps the w8 before it;
// the word clock's register (rx_core's word) takes the two as a word, {w8 later, w8 earlier}.
// It divides ck250 by two for the word clock (generated clock, 8 ns), toggled on ck250's rising
// edge, so the two halves, which change on the falling edge, are steady 2 ns either side of each
// word_clk edge. The ports' halves reach a flop with no gate between (the design note "Flow: the
// word's load mux on the slowest input path"): the word is paired at the word clock, not by a
// load enable here, and leaves as before (no added latency).
module rx_deser2 (
  input  logic        ck250,
  input  logic        rst_n,     // pin reset: asynchronous assert; release synchronised here
  input  logic [3:0]  de,        // even half, de[0] oldest
  input  logic [3:0]  dodd,      // odd half, dodd[0] oldest (the architecture's do[3:0])
  output logic        word_clk,  // ck250 / 2
  output logic [15:0] word_c     // {w8 later, w8 earlier}, bit 0 oldest; changes on ck250 fall
);
  logic       rst_fall_n;  // reset released on the falling edge, which this stage uses
  logic       meta_n;
  logic [7:0] w8, w8_q;    // the w8 just taken and the one before it

  // Reset synchroniser on ck250's falling edge (the edge of every flop below but the divider;
  // the divider leaves reset half a ck250 period after it, on the rising edge).
  always_ff @(negedge ck250 or negedge rst_n)
    if (!rst_n) {rst_fall_n, meta_n} <= 2'b00;
    else        {rst_fall_n, meta_n} <= {meta_n, 1'b1};

  // Time order of one ck250 period: de[0] dodd[0] de[1] dodd[1] ... de[3] dodd[3] (DR-1).
  always_ff @(negedge ck250 or negedge rst_fall_n)
    if (!rst_fall_n) begin
      w8   <= '0;
      w8_q <= '0;
    end else begin
      w8   <= {dodd[3], de[3], dodd[2], de[2], dodd[1], de[1], dodd[0], de[0]};
      w8_q <= w8;
    end

  // A word every other ck250 period: the word clock's register takes {w8, w8_q} on word_clk's
  // rising edge, 2 ns after the falling edge that took the later w8.
  assign word_c = {w8, w8_q};

  always_ff @(posedge ck250 or negedge rst_fall_n)
    if (!rst_fall_n) word_clk <= 1'b0;
    else             word_clk <= ~word_clk;
endmodule
