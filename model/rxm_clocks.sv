// rxm_clocks: the lane's half-rate clocks at the pairs' pins, ck and its complement ckb, 1 GHz.
// ck rises at 500 ps + k ns, ckb at k ns. (The bench's ideal sources through clkbuf: the model
// takes the crossings at the pins as its time base; their delays place the sampling instants in
// rxm_lane, not here.)
module rxm_clocks (
  output logic ck,
  output logic ckb
);
  timeunit 1ps;
  timeprecision 1ps;
  initial begin
    ck = 1'b0;
    forever #500 ck = ~ck;
  end
  assign ckb = ~ck;
endmodule
