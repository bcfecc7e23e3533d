// rxm_specpair: one half's speculative slicer pair, its selecting latch and its retime flop.
//
// On the rising edge of this half's clock (the crossing at the pair's pins) both slicers sample
// sp-sn at this half's instant:
//   v  = sp_sn(n) + kick_in + n_ctle           (kick_in: what the other half's last firing left)
//   P  = v + n_P > thr_P,   M = v + n_M > thr_M  (rxm_slicer; P's tap raises, M's lowers)
//   dmux = selq ? P : M                          (selq: the other half's dmux, the previous bit)
//   d    = dmux retimed on this half's next rising clock edge: one clock period after the sample
//   kick_out = kick_diff (sP + sM) / 2           (s = +-1: both slicers kick towards their own
//                                                 decision, so a split pair leaves none)
// The loop: dmux must be settled within a UI, before the other half's slicers use it as their
// select: t_loop = tres20 + tau ln(20 mV / |v - thr|) of the selected slicer (clk to dmux,
// select included) is checked against the UI while the input is not zeroed.
module rxm_specpair #(parameter int HALF = 0) (   // 0: even (clk = ck), 1: odd (clk = ckb)
  input  logic        clk,
  input  logic        selq,
  input  logic [15:1] tapt,
  input  logic [5:0]  trimp,
  input  logic [5:0]  trimm,
  input  logic        zero,
  input  real         offset_p,     // case: added to the P and M thresholds
  input  real         offset_m,
  input  bit          tap_msb_dead, // case: the tap code reaching the slicers loses bit 3
  input  bit          h1_forced,    // case: cursor 1 of the pulse at the sampling phase is h1
  input  real         h1,
  input  real         ctle_off,     // case: added to the CTLE's offset
  input  real         drive,        // case: the far-end swing scaled by it
  input  real         kick_in,
  output logic        d,
  output logic        dmux,
  output real         kick_out
);
  timeunit 1ps;
  timeprecision 1ps;

  int m = 0;                      // this half's clock edges so far: it samples bit 2m + HALF

  initial begin
    d = 1'b0;
    dmux = 1'b0;
    kick_out = 0.0;
  end

  always @(posedge clk) begin
    int n, code;
    real v, thr_p, thr_m, od, t_loop;
    logic p, mm, sel;
    n = 2 * m + HALF;
    if ($isunknown({tapt, trimp, trimm, zero, selq}))
      $error("rx_model: unknown code or control at the %s pair: tapt %b trimp %b trimm %b zero %b",
             (HALF != 0) ? "odd" : "even", tapt, trimp, trimm, zero);
    if (!rxm_slicer::is_thermometer(tapt))
      $error("rx_model: tapt %b is not a thermometer code", tapt);
    code = rxm_slicer::tap_code(tapt);
    if (tap_msb_dead) code = code & 7;
    v = rxm_lane::sp_sn(n, HALF, zero, h1_forced, h1, ctle_off, drive) + kick_in + rxm_ctle::noise() * rxm_slicer::gauss();
    thr_p = rxm_slicer::threshold(rxm_slicer::P, trimp, code, offset_p);
    thr_m = rxm_slicer::threshold(rxm_slicer::M, trimm, code, offset_m);
    p = (v + rxm_slicer::noise() * rxm_slicer::gauss()) > thr_p;
    mm = (v + rxm_slicer::noise() * rxm_slicer::gauss()) > thr_m;
    sel = selq ? p : mm;
    od = v - (selq ? thr_p : thr_m);
    t_loop = rxm_slicer::resolve_time(od);
    if (!zero) rxm_lane::loop_check(t_loop, n);
    d <= dmux;
    dmux <= sel;
    kick_out <= rxm_slicer::kick_diff() * ((p ? 0.5 : -0.5) + (mm ? 0.5 : -0.5));
    m <= m + 1;
  end
endmodule
