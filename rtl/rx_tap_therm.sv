// rx_tap_therm: the lane's one thermometer decoder for the tap (FC-6: no decoder in the slicers).
// tapt[k] = 1 when code >= k, k = 1..15. Registered, so the slicers' tap devices see no glitch
// when the code steps.
module rx_tap_therm (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  code,
  output logic [15:1] tapt
);
  logic [15:1] t;

  always_comb
    for (int k = 1; k < 16; k++) t[k] = (code >= 4'(k));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) tapt <= '0;
    else        tapt <= t;
endmodule
