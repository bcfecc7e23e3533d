// reset_tb: the reset test of rx_core in Icarus (4-state). Every input is driven to 0 or 1 from
// time 0 (de/dodd from a PRBS7, the register port walking every address); rst_n is asserted
// 1 ns in with ck250 running, held for 100 ns, and released. Every output of rx_core is checked
// for x or z while reset is held, and at every word clock for 200 word clocks after release.
// Prints the outputs (ports) found unknown, then `reset_unknown_outputs = N` (ports with an
// unknown bit at any check).
`timescale 1ps/1ps
module reset_tb;
  logic        ck250 = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  de = '0, dodd = '0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  wire  [15:0] reg_rdata, word;
  wire         word_clk, zero, cal_done, train_done, fail;
  wire  [15:1] tapt;
  wire  [5:0]  trim_ep, trim_em, trim_op, trim_om;

  rx_core u_core (
    .ck250, .rst_n, .de, .dodd, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .word, .word_clk,
    .zero, .tapt, .trim_ep, .trim_em, .trim_op, .trim_om, .cal_done, .train_done, .fail);

  always #2000 ck250 = ~ck250;

  // Known data on the lane's pins: PRBS7, 8 bits a ck250 period, changing after its rising edge.
  logic [6:0] prbs = 7'h7F;
  always @(posedge ck250) begin
    logic [7:0] b;
    for (int k = 0; k < 8; k++) begin
      b[k] = prbs[6] ^ prbs[5];
      prbs = {prbs[5:0], b[k]};
    end
    #500 {dodd[3], de[3], dodd[2], de[2], dodd[1], de[1], dodd[0], de[0]} = b;
  end

  // The port sweeps every address, one a ck250 period.
  always @(negedge ck250) reg_addr = reg_addr + 5'd1;

  localparam int NOUT = 13;
  string names[NOUT] = '{"reg_rdata", "word", "word_clk", "zero", "tapt", "trim_ep", "trim_em",
                         "trim_op", "trim_om", "cal_done", "train_done", "fail", "(none)"};
  bit    bad[NOUT];

  task automatic check(input string when);
    bit u[NOUT];
    u[0]  = $isunknown(reg_rdata);
    u[1]  = $isunknown(word);
    u[2]  = $isunknown(word_clk);
    u[3]  = $isunknown(zero);
    u[4]  = $isunknown(tapt);
    u[5]  = $isunknown(trim_ep);
    u[6]  = $isunknown(trim_em);
    u[7]  = $isunknown(trim_op);
    u[8]  = $isunknown(trim_om);
    u[9]  = $isunknown(cal_done);
    u[10] = $isunknown(train_done);
    u[11] = $isunknown(fail);
    u[12] = 1'b0;
    for (int i = 0; i < NOUT; i++)
      if (u[i] && !bad[i]) begin
        bad[i] = 1'b1;
        $display("unknown output %s %s", names[i], when);
      end
  endtask

  // A word clock that never starts would hang the test: it stops with an error instead, and
  // without the figure line.
  initial begin
    #5000000 $display("reset_tb: error: the word clock did not run; no figure");
    $fatal(1);
  end

  initial begin : run
    int n;
    #1000 rst_n = 1'b0;
    repeat (25) begin
      #4000 check("while reset is held");
    end
    rst_n = 1'b1;
    // word_clk runs once the ck250 domain leaves reset
    for (int i = 0; i < 200; i++) begin
      @(posedge word_clk);
      #3000 check($sformatf("%0d word clocks after release", i));
    end
    n = 0;
    for (int i = 0; i < NOUT; i++) n += bad[i];
    $display("reset_unknown_outputs = %0d", n);
    $finish;
  end
endmodule
