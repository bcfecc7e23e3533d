# The lane model

A real-number SystemVerilog model of the analogue lane (the architecture, "Model"), run in
Verilator. It presents the transistor lane's pins to rx_core (inputs `zero tapt[15:1] trim_ep
trim_em trim_op trim_om`, outputs `ck250 de[3:0] dodd[3:0]`), so the real logic calibrates and
trains on it, and it reports the eye, the eye centre and a statistical error rate. Its parameters
come from one file per corner (the contracts page, "The model's parameter file"), written by the
characterisation from short ngspice runs of the transistor blocks at that corner.

Files (model/, one block a file): `rxm_params` (the file and the plusargs), `rxm_prbs7` (the
far-end data), `rxm_channel`, `rxm_term`, `rxm_ctle`, `rxm_lane` (the chain to sp-sn and the
sampling instants), `rxm_slicer`, `rxm_specpair`, `rxm_deser4`, `rxm_div4`, `rxm_clocks`,
`rxm_eye` (eye and its centre), `rxm_ber` (statistical error rate), `rx_model` (the top).
tb/lane_tb.sv puts rx_model and rx_core together for the model and lane benches.
`make build` builds build/verilator/lane_tb/lane_tb and build/verilator/logic_tb/logic_tb.

## Equations

Far end: PRBS7 (x^7 + x^6 + 1, Fibonacci form, state 0x7F, the lane bench's generator),
symbol s = +1 for a 1 and -1 for a 0.

Channel (its pulse response p, `chan14_pulse` or `chan18_pulse`, at inp-inn with the termination
and the CTLE's input as its load, from the bit's launch, every `dt`):

    v(t) = sum_k s_k p(t - k ui)

Termination: with zero = 0 the signal passes; with zero = 1 it is scaled by
g0 = zero_residual / peak, peak = max over t of |v(t)| over a PRBS7 period, so that inp-inn
carries the measured residual in the data's shape.

CTLE (from inp-inn to sp-sn):

    H(s) = gain (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2))
    vout = vlin tanh(y / vlin) + offset          (y the linear output)

H is discretised by the bilinear transform as two first-order sections, stepped at dt/10 with the
input interpolated linearly. Because H is linear, the model filters the channel's pulse once, at
time 0: q = H p is the chain's pulse at sp-sn, and bit n of a half, read at that half's instant
t_h after its launch, is

    v_n = vlin tanh(g(zero) sum_j s_(n-j) q(t_h + j ui) / vlin) + offset + kick + n_ctle

with n_ctle seeded Gaussian noise of rms `ctle_noise`, common to both slicers of a pair. The check
of the chain: `model_fe_pulse_error_pct` = max |q - fe_pulse| / max fe_pulse, in %, fe_pulse being
the transistor CTLE's pulse at sp-sn fitted from a PRBS7 run.

Slicers (P and M of each half, each with its own table from the file):

    threshold = thr0 + sum over set trim bits b of w_b + tap(k) + case offset
    decision  = v + n_slicer > threshold,   n_slicer seeded Gaussian of rms slicer_noise
    t_loop    = tres20 + tau ln(20 mV / |v - threshold|)      (clk to dmux, select included)

k is the tap code the thermometer gives (its count of ones). Selecting latch: dmux = (the other
half's dmux) ? P : M. Kickback: after a pair fires, the other half's next sample gets
kick_diff (sP + sM)/2 (s = +-1), positive towards the decisions just made; a pair whose slicers
disagree leaves none.

Timing, as logic: ck (rising at 0.5 + k ns) and ckb = not ck at the pairs' pins; the even pair
samples bit 2m on ck, the odd pair bit 2m+1 on ckb; each pair retimes its dmux on its own next
clock edge (d changes one clock period after its sample). The even deserialiser shifts on ckb
and loads on the first ck edge after ck250 rises; the odd one shifts on ck and loads on the ckb
edge 500 ps later. ck250 divides ck by 4 from a known phase. rx_core, capturing on ck250 falling,
sees de[3:0] newest at 3 and dodd[3:0] one bit later each: w8 = {dodd3, de3, ..., dodd0, de0},
bit 0 oldest (the contracts page, "Timing of the retimed decisions"). The model's own check of
this order: a stand-in bench compared 380 captured bits with the PRBS7 sent, 0 errors at one lag.

Sampling instants: the eye centre is found on the chain's own pulse at sp-sn, with the
architecture's Eye definition, the same as the transistor lane bench's (benches/lane.py
slicer_thresholds, conditional_eye, eye_width): first the phase of the largest opening with h1
cancelled, 2 (q(t) - sum over j != 0, 1 of |q(t + j ui)|), then the middle of the span, scanned over
+-ui about that phase (DP-7), where the least margin to the slicers' thresholds stays above zero. At
time 0 no code is trained, so the thresholds are an ideal calibration's: +-h1 of the tap code nearest
the pulse's h1, about the CTLE's offset (rxm_eye::ideal); the logic calibrates and trains there.
After training, report_eye (called by lane_tb) takes the thresholds of the trained codes, each
slicer's +h1 (P) or -h1 (M) of the trained tap plus its residual offset at its trained trim
(thr0 + the weights of the code's set bits: the trim table; rxm_slicer::eye_threshold) and a case's
offset on that slicer, and moves the run's centre to the middle of the span where the eye against
them is open (rxm_lane::place); the run's errors and the error rate that follow are taken there, and
the lane bench places its clocks on that centre (eye_centre_ps). Each half samples at the eye centre
plus the case's phase offset, moved by -+(ckb_delay - ck_delay)/2, as the bench centres the midpoint
of the two halves on the eye centre. The aperture moves both halves alike and is taken up by that
placement.

## Parameters

Every key of the contracts page is required (a missing one stops the model). Where each is used:

| key | used as |
|---|---|
| ui, dt | the bit period (must be 5e-10 s) and the step of every table |
| chan14_pulse, chan18_pulse | p of the channel FIR (the run's channel, and the other for its figures and error rate) |
| fe_pulse | only the check of the chain (model_fe_pulse_error_pct) |
| zero_residual | g0 of the termination with zero = 1 |
| ctle_gain, ctle_fz, ctle_fp1, ctle_fp2 | H(s) |
| ctle_vlin, ctle_offset, ctle_noise | compression, offset, noise at sp-sn |
| kick_diff | the kick term of the run, the eye figures and the error rate |
| slicer_P/M_thr0, _trim_w, _tap | each slicer's threshold |
| slicer_noise | each slicer's own noise |
| slicer_tres20, slicer_tau | t_loop |
| ck_delay, ckb_delay | the halves' instants about the eye centre |
| corner, vdd, temp, vcm, kick_cm, slicer_aperture | read and checked present; not in the arithmetic (the corner is printed; the aperture moves both halves alike, see above) |

## Figures

At time 0, from the model's own analysis: `model_corner` (the file's corner, a word), `h1_mv` (q at
the eye centre plus one UI; the forced value in a +h1 case), `start_eye_centre_ps`,
`start_eye_height_mv`, `start_eye_width_ui` (the eye where the logic trains, against an ideal
calibration's thresholds, as above), `model_fe_pulse_error_pct`, and the same eye figures of the
other channel (`model_other_*`, at its own ideal thresholds).

The eye (rxm_eye, the architecture's Eye definition): over two PRBS7 periods at each half's instant,
no noise, with the compression, the CTLE's offset and the kick term (the other half's pair decides
bit n-1 against its two slicers' thresholds and kicks by kick_diff (sP + sM)/2), the previous bit
selects the slicer that decides bit n and so its threshold thr (P after a 1, M after a 0, in that
bit's half); the margin is v - thr for a 1 sent and thr - v for a 0 sent; height = 2 x the least
margin over every bit, both previous bits and both halves; width = the span about the instants where
the least margin stays > 0, scanned over +-ui; the sub-eye opening (lowest 1 - highest 0 for each
previous bit, no threshold) beside it. A threshold outside one sub-eye gives a height of zero or less
however open that sub-eye is (LB-2).

After training (`report_eye`, called by lane_tb before the run is counted): `eye_centre_ps` (after
the bit's launch at the driver: the lane bench's placed phase), `model_instant_even_ps`,
`model_instant_odd_ps`, `model_eye_height_mv`, `model_eye_width_ui` (the eye against the trained
thresholds at those instants: what the lane bench's model_eye_error_pct compares),
`model_subeye_prev0_mv`, `model_subeye_prev1_mv`, and the four thresholds `model_eye_thr_ep_mv`,
`model_eye_thr_em_mv`, `model_eye_thr_op_mv`, `model_eye_thr_om_mv`.

After training (`report_ber`, called by lane_tb): `ber14_log10`, `ber18_log10` with the tap code
each used, `noise_mv_rms`, `rj_ps_rms`, `dj_ps_pp`, `loop_misses` (decisions whose t_loop reached a
UI while the input was not zeroed), `t_loop_max_ps` (the run's slowest decision) and
`t_loop_eye_ps` (the architecture's loop figure: resolve at eye/2 - 6 mV - one trim LSB). With +bathtub=FILE, the log10 error rate
of both channels against the phase offset from the eye centre, every 2 ps over +-ui/2.

lane_tb adds `train_done`, `train_word_clocks` (reset release to run; a lane that never reaches
run shows the bench's limit, 25,000, never a short time), `fail_word_clocks`, `fail_cause`, the trained
codes `trim_ep trim_em trim_op trim_om tap_code`, `tap_window_lo`, `tap_window_hi` (rx_core's
WINDOW register) and `run_bit_errors` over `run_bits` counted by the checker in run.

## Error rate

For a sampling offset tau, with the cursors c_j(tau) of the chain's pulse and the bits taken
independent and equiprobable, the ISI of every cursor except the main one and h1 has the
distribution f = conv over j of (delta(x - c_j) + delta(x + c_j))/2 (0.05 mV bins). For the bit
s0 and the previous bit s1 (which selects P or M, so the DFE cancels h1 by the trained tap's
threshold):

    v = vlin tanh((c0 s0 + c1 s1 + x)/vlin) + offset + kick_diff s1

(the previous bit's pair taken as agreeing, so its kick is a full kick_diff towards that bit)
    BER_v(tau) = 1/4 sum over s0, s1 of sum_x f(x) Q(s0 (v - thr(s1)) / sigma)
    sigma^2 = slicer_noise^2 + ctle_noise^2

averaged over both halves, each at its own instant with its own slicers' thresholds (the trims
and the tap code applied), on a 2 ps grid of tau. Jitter in dual-Dirac form (the class notes
"Jitter in High-Speed I/O"): the instant moves by +-DJ/2, weight 1/2 each, convolved with
Gaussian RJ:

    BER(tau) = 1/2 sum over +- of integral BER_v(tau +- DJ/2 + x) N(x; 0, RJ) dx

over the whole line, in closed form: ln BER_v is linear between the grid's points and constant
beyond its ends, so each grid interval gives exp(y0 - X0^2/2 + G^2/2) (Q(G - H) - Q(G)) (X0, H
the interval's start and length in RJ, G the slope of the integrand's logarithm at its start,
times RJ), and each end the end value times the Gaussian's tail. Each term is taken in the form in
which no two large logarithms cancel. All sums are taken as logarithms, so a rate far below
1e-300 is still a number.

The sum used to stop at +-6 RJ (quarter-RJ steps), so below about 1e-9 the random tail vanished
and the estimate was optimistic: on a clean eye RJpp/RJrms came out 12.0 at every rate from 1e-9
down. tests/test_ber.py runs the SystemVerilog function itself (tests/ber_tb.sv, Verilator) on a
clean eye (every sample past either edge wrong, none between) against the table of the class
notes' section "Jitter and BER" (RJpp/RJrms against BER, 1e-3..1e-16; 14.069 at 1e-12, Q = 7.03 an
edge) at RJ 0.5, 1 and 5 ps: every row within half a unit of its last printed digit plus 0.001,
both edges alike; with DJ 20 ps each edge moves in by DJ/2 to where 0.5 Q(x) + 0.5 Q(x + DJ/RJ)
= BER, within 0.002 ps. The table's 1e-9 row, which repeats the 1e-8 row's 11.224 (the notes' own
formula gives 11.996, as the function does), is a listed miss. The old sum fails every row (its
quarter-RJ steps give 6.0 at 1e-3 and 7.5 at 1e-4, and 12.0 from 1e-9 down).

The 14 dB and 18 dB estimates with the closed form, on the parameter file of `signoff sim
signoff/lane.toml model --corner tt` (2026-12-20, the drawn pair's extraction of that day; model
binary from commit afe5daa's model, rtl and tb with this rxm_ber): ber14_log10 -794.10 (tap 7),
ber18_log10 -5.26 (tap 6), noise 0.641 mV rms, RJ 1 ps rms, DJ 20 ps pp; the old sum on the same
file gave -807.17 and -5.26 (the 18 dB rate sits above 1e-9, where the old tail still reached).

The channel that drives the run uses the tap code at tapt (the trained one). The other channel
uses the code whose (tap_P - tap_M)/2 is nearest its own h1 at its eye centre, as training would
centre it; both use the trained trims.

Assumed jitter, printed beside the rates:
- RJ 1 ps rms. The bench's clock sources are ideal; the lane's own RJ is the clock buffer chain's
  thermal jitter, a few hundred fs a stage over about six CMOS stages, rounded up to 1 ps. A
  system clock's own jitter belongs to the system and adds to it.
- DJ 20 ps peak to peak: each half's instant off the eye centre by up to 10 ps either way. The
  model already places each half by its measured clock delay (ck_delay, ckb_delay); what that
  leaves (the 2 ps steps of the eye scans, the aperture's spread between a pair's slicers,
  supply-coupled delay in the clock buffer) is taken as +-10 ps, inside the lane bench's per-half
  phase-error goal of 0.05 UI. Data-dependent jitter is not in DJ: it is the ISI distribution
  itself.

## Case knobs

Plusargs at time 0, and the same knobs as variables of rx_model that a bench running several
cases in one binary writes through the hierarchy between cases (they act from the next sample):

| plusarg | variable | effect |
|---|---|---|
| +offset_ep=V (em, op, om) | off_ep (off_em, off_op, off_om) | added to that slicer's threshold |
| +ctle_offset=V | ctle_off | added to the CTLE's offset at sp-sn (the file's ctle_offset) |
| +tap_msb_dead | tap_msb_dead | the tap code reaching the slicers loses bit 3: 8..15 act as 0..7 |
| +h1=V | h1_forced = 1 and h1 = V | cursor 1 at the sampling phase is V (0 or negative cases); writing h1 alone forces nothing |
| +phase_ps=X | - | sampling phase offset from the eye centre |
| +seed=N | - | seed of the Gaussian noise (default 1) |
| +channel=14 or 18 | - | the channel that drives the run (default 14) |
| +bathtub=FILE | - | where report_ber writes the bathtub |

## Assertions

tapt must be a thermometer code and no code or control may be unknown at any sample ($error,
which stops Verilator); de and dodd must be known at ck250 falling and the word once out of reset
(checks for a 4-state simulator: Verilator is 2-state); the DFE loop (t_loop at the decision's own
overdrive, noise included) must end within a UI at every decision while the input is not zeroed
(counted, the first ten printed, and the count reported as loop_misses).

## Checks of the model itself

Run on 2026-12-20 (Verilator 5.046, the binaries of `make build`):
- The eye against thresholds (2026-12-21, tests/test_model_eye.py with tests/eye_tb.sv in
  Verilator): on a pulse whose only cursors at the instant are 100 and 30 mV, against thresholds
  +-30 mV with offsets of up to 7 mV, the height is 186 mV (2 x (100 - 7)); with the threshold signs
  swapped 84 mV; a P threshold 10 mV over the sub-eye after a 1 gives -20 mV while both sub-eyes
  read 200 mV; the CTLE's offset moves the samples and trims that follow it give 186 mV again; with
  no h1 and thresholds at 0 the span runs -254..+244 ps (498 ps on the 2 ps grid). The lane bench's
  functions pass the same answers (tests/test_eye.py). The paragraph below is the earlier check of
  the eye without thresholds (sub-eye opening), kept as it was run.
- Eye definition against the lane bench's own functions (benches/lane.py conditional_eye and
  eye_width, on a waveform built in numpy from the same pulse through H(s) by FFT, at the
  model's instants; a development script under build/), on copies of the files with kick_diff 0
  so that both sides take the same signal: logic bench's nominal file, model 135.18 mV and
  0.620 UI against 135.26 mV and 0.620 UI; tt front end from the characterisation (slicer keys
  from the nominal file, the slicer characterisation not yet written), 271.59 mV and 0.928 UI
  against 271.89 mV and 0.932 UI. With the files' kick_diff (1 mV) the model gives 134.65 mV and
  0.616 UI (nominal) and 271.59 mV and 0.928 UI (tt); with 10 mV, 265.08 mV and 0.924 UI (tt).
- Error rate against a numpy sum over the same ISI distribution (18 dB channel at tt, tap 66 mV,
  no jitter, no compression): 3.5e-6 against the model's 10^-5.33 with jitter and compression.
- Bit order: a stand-in bench (build/ only) compared 380 bits captured as rx_core captures them
  with the PRBS7 sent: 0 errors at one lag. With rx_core (lane_tb, nominal file): run after 651
  word clocks, trims 32/31/32/31, tap 6, window 1..12, 0 errors in 4,096 bits of run.
- The first complete parameter file from the characterisation (ss, written 05:02 by the lane
  bench's run, copied to build/model_dev): `lane_tb +params=FILE`, 6.6 s: h1 65.1 mV, eye centre
  6611 ps, eye 259.3 mV and 0.940 UI, model_fe_pulse_error_pct 2.66; run after 651 word clocks,
  trims 31/31/31/31, tap 7, window 0..15 (the whole range error-free), 0 errors in 4,096 bits;
  ber14_log10 -804.6 (tap 7), ber18_log10 -6.04 (tap 6), noise 0.795 mV rms; loop: slowest
  decision 449.8 ps, t_loop_eye_ps 324.1 (the architecture's 330 ps).
- Sampling phase: +phase_ps=150 leaves a 12 mV eye and training finds no window; -200 and +230
  close the eye (lane_tb, nominal file).
- A missing key, a missing +params and a file that cannot be opened each stop the model with a
  message and exit 1; a tapt that is not a thermometer code stops it with exit 1.

## What the model does not carry

- The CTLE's response to the zero switch's own edge: the gain changes at the next sample.
- Any dependence of the slicer tables on the input common mode: they are taken at the lane's CM
  (vcm, kick_cm are read but not used in the arithmetic).
- Metastability's effect on the decision: a slow decision is reported, not turned into an error.
- The aperture's window (the slicer integrates over a time span): the sample is a point.
- Supply noise, clock jitter in the run (the run samples at fixed instants; jitter enters the
  error-rate estimate only), and the slicer's memory between decisions (hysteresis).
- PRBS7's own ISI only in the eye figures: the error rate assumes independent bits, which see
  longer runs than PRBS7 has.
