// rxm_deser4: one half's 1:4 deserialiser. Shifts the retimed decision on ck_shift (the phase
// opposite to the half's retime: ckb for even, ck for odd); loads on ck_load (mid-way between
// shift edges) while its strobe is high. q[0] is the oldest bit, q[3] the newest; q holds 4 ns.
module rxm_deser4 (
  input  logic       d,
  input  logic       ck_shift,
  input  logic       ck_load,
  input  logic       ld,
  output logic [3:0] q
);
  timeunit 1ps;
  timeprecision 1ps;
  logic [3:0] sr = 4'b0;
  initial q = 4'b0;
  always @(posedge ck_shift) sr <= {d, sr[3:1]};
  always @(posedge ck_load) if (ld) q <= sr;
endmodule
