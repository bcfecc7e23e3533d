// rxm_div4: divide ck by 4 to ck250 (4 ns), from a known phase at time 0 (the lane's divider is
// reset by rstb before rx_core leaves reset). ck250 rises on the ck edge that makes the count 0.
// The deserialisers' load strobes: ld_e is high for the ck period after ck250 rises (the even
// deserialiser loads on the first ck edge after ck250 rises), ld_o for the next ck period (the odd
// one loads on the ckb edge 500 ps later).
module rxm_div4 (
  input  logic ck,
  output logic ck250,
  output logic ld_e,
  output logic ld_o
);
  timeunit 1ps;
  timeprecision 1ps;
  logic [1:0] count = 2'd3;
  always @(posedge ck) count <= count + 2'd1;
  assign ck250 = (count == 2'd0) || (count == 2'd1);
  assign ld_e = (count == 2'd0);
  assign ld_o = (count == 2'd1);
endmodule
