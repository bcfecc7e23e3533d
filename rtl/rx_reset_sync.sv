// rx_reset_sync: reset for one clock domain of rx_core. rst_n asserts at once (asynchronous) and
// is released two rising edges of clk later, so no flop of the domain leaves reset near an edge.
module rx_reset_sync (
  input  logic clk,
  input  logic rst_n,      // from the pin: asynchronous assert and release
  output logic rst_sync_n  // asynchronous assert, release synchronised to clk
);
  logic meta_n;  // first stage: may go metastable on release; the second stage gives it a period

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, meta_n} <= 2'b00;
    else        {rst_sync_n, meta_n} <= {meta_n, 1'b1};
endmodule
