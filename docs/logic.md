# rx_core: the lane's logic (datasheet)

Synthesisable SystemVerilog under rtl/, one block a file: the 2:1 stage (rx_deser2), the reset
synchroniser (rx_reset_sync), the register block (rx_regs), the PRBS7 checker (rx_prbs7_check),
offset calibration (rx_offset_cal), tap training with its margined score (rx_tap_train), the
sequencer (rx_sequencer), the tap's thermometer decoder (rx_tap_therm) and the top, rx_core, which
only wires them. It follows the architecture's "Logic" section and the contracts' port list; where
it differs (calibration searches one slicer at a time; training scores each code at a margin and
measures the lane's vertical margin) the sections below say why.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| ck250 | in | 1 | 250 MHz from the lane's divider; de/dodd are taken on its falling edge |
| rst_n | in | 1 | reset, active low: asynchronous assert, release synchronised in each clock domain |
| de, dodd | in | 4, 4 | the even and odd deserialisers (dodd is the architecture's do), bit 0 oldest |
| reg_addr, reg_wdata, reg_we | in | 5, 16, 1 | register port, synchronous to word_clk (driven between its rising edges) |
| reg_rdata | out | 16 | read data of reg_addr, combinational |
| word | out | 16 | the received word, bit 0 oldest, on word_clk |
| word_clk | out | 1 | ck250 / 2 (125 MHz), a generated clock; every block but the 2:1 stage runs on it |
| zero | out | 1 | input zeroing switch of rx_term (1 in calibration) |
| tapt[15:1] | out | 15 | tap thermometer: tapt[k] = 1 when the tap code >= k (registered) |
| trim_ep, trim_em, trim_op, trim_om | out | 6 each | offset trims of the four slicers (even/odd half, P/M) |
| cal_done, train_done, fail | out | 1 each | calibration ended, run state reached, fail state |

Word order (DR-1): w8 = {dodd[3], de[3], ..., dodd[0], de[0]} taken from the ports into flops on
each ck250 fall, the previous half kept beside it; the word register pairs them on the word clock,
word = {w8 later, w8 earlier}, with no load mux on the ports' path (design note "Flow: the word's load
mux on the slowest input path"). The halves change on the ck250 fall; word_clk toggles on the ck250
rise, so both are steady 2 ns either side of a word_clk edge.

## Registers (16 bits, address reg_addr)

| addr | name | access | fields |
|---|---|---|---|
| 0x00 | CTRL | rw | [0] START: write 1 to (re)start from cal P, reads 0; [1] MANUAL; [2] ZERO (zero's value in manual mode); [3] CLEAR: write 1 to clear the error count, reads 0; [4] AUTOSTART (reset 1): the sequence starts by itself after reset |
| 0x01 | STATUS | ro | [2:0] state; [3] cal_done; [4] train_done; [5] fail; [6] lock (the last word error-free and balanced); [7] the chosen window touches code 0 or 15 (DR-11 flag): h1 at an end of the tap's range, or an eye too wide for the trims' reach to bring the window inside it |
| 0x02 | FAULT | ro | [3:0] fail cause; [5:4] detail (calibration); [10:8] the state the failure or time-out happened in |
| 0x03..0x06 | TRIM_EP, TRIM_EM, TRIM_OP, TRIM_OM | rw in manual | [5:0] trim code (reset 32); written by calibration at the end of each slicer's search, also when the search fails on its own slicer (code 0 or 63); a parked slicer's failure leaves the searched slicer's register at its last good code. Training never writes them: its margin offset is added on the pins only |
| 0x07 | TAP | rw in manual | [3:0] tap code (reset 0); written by training with the window's centre |
| 0x08 | ERRCNT | ro | PRBS7 errors, saturating at 0xFFFF; cleared by CLEAR and on entering run |
| 0x09 | PASSMAP | ro | bit k: tap code k was error-free in the sweep (margin 0) |
| 0x0A | WINDOW | ro | [3:0] first and [7:4] last code of the chosen window (taken at the margin in MARGIN[12:8]; after a split, the sweep's longest run); [11:8] the tap code in the register |
| 0x0B | CYCLES | ro | word clocks from the start of cal P to run (saturating) |
| 0x0C..0x0F | TO_CALP, TO_CALM, TO_TRAIN, TO_VERIFY | rw | time-out of each state in word clocks (reset 240, 240, 1,400, 100) |
| 0x10 | MARGIN | ro | [4:0] the trained code's vertical margin in trim LSBs: every trim moved by +MARGIN and by -MARGIN LSB from its calibrated code still gave no error in 128 bits; [5] it passed at the trims' reach (the margin is at least that); [12:8] the margin the chosen window was taken at |
| 0x11 | TRAIN_W | rw | [3:0] width target (reset 3): training narrows the window until it is at most this many codes wide and off both ends of the range |

Other addresses read 0; writes to read-only registers and, outside manual mode, to the trims and
the tap are ignored. In manual mode the sequence stays idle and the pins take the registers
(zero from CTRL.ZERO); the error count runs in every state.

## States and fail causes

| state | code | pins | leaves on |
|---|---|---|---|
| idle | 0 | registers; zero = 0 (manual: CTRL.ZERO) | START, or once after reset with AUTOSTART |
| cal P | 1 | zero = 1, tap 0; ep, then op searched, the other three at code 0 | both trimmed, or a calibration failure, or time-out |
| cal M | 2 | zero = 1, tap 0; em, then om searched, the other three at code 63 | both trimmed (cal_done), or a failure, or time-out |
| train | 3 | zero = 0, tap swept 0..15, then the window's edge codes and its centre; trims from the registers, moved alike by the margin offset (+k or -k LSB) in the margined trials | a scored window (to verify), no window, split, or time-out |
| verify | 4 | the window's centre, trims from the registers (margin 0) | 64 words error-free (train_done, run), or errors, or time-out |
| run | 5 | registers | START |
| fail | 6 | registers | START |

| cause | code | detail |
|---|---|---|
| none | 0 | |
| cal ep, cal em, cal op, cal om | 1, 2, 3, 4 | 1: the search ended at code 0 and a majority at 0 still gave zeros (offset above the reach); 2: it ended at 63, the last trial gave ones (below the reach); 3: the slicer was parked and its own decisions were mostly not the parked value |
| no window | 5 | no tap code was error-free |
| window split | 6 | a second run of 2 or more error-free codes beside the longest (DR-3) |
| verify errors | 7 | the chosen code erred in its 1,024-bit verify |
| time-out | 8 | FAULT[10:8] names the state |

## Offset calibration (DR-2, DR-12)

Input zeroed (zero = 1), tap 0. A slicer's threshold rises with its code; at zero input it decides
1 while its threshold is below zero. Each slicer is searched alone, MSB first over 6 bits: set the
bit under test, wait 6 words, count 8 words (64 of its decisions); a majority of ones keeps the
bit. Code 0 is never a search trial: a search that ends there takes one more majority at 0 and
fails (detail 1) if it still gives zeros; a search that ends at 63 had ones at its last trial and
fails (detail 2). Trim result: the largest code whose threshold is below the input the searched
slicer sees, within one LSB. That input is not quite zero: the other half's parked pair kicks it
by kick_diff towards its own decisions, up in cal P (the parked slicers decide 1) and down in cal
M (they decide 0). So a P slicer's residual (threshold against zero at the CTLE's output) lands in
[kick - LSB, kick] and an M slicer's in [-kick - LSB, -kick]: within one LSB of zero for P, up to
one LSB and the kick below zero for M. Measured over a sweep of offsets (case cal_landing_sweep,
every 0.5 mV from -56 to +58 mV on the logic bench's lane, LSB 2 mV, kick_diff 1 mV): P residuals
-0.75..+0.75 LSB, M residuals -1.50..-0.50 LSB. The bench checks every calibration case against
these intervals, widened by 0.5 mV for the majority's noise.

Reaching one slicer with no device in the loop (FC-1): the other three are parked at the trim end
where they decide the value that selects the searched slicer (code 0 decides 1 and selects P; 63
decides 0 and selects M), so the searched slicer decides every other bit. Each bit's slicer is
known from the previous bit (dmux = previous ? P : M) and the bit's half (even bits of the word
are the even half's). The other half's two parked slicers, whose decisions select the searched
one, are counted over the search; a majority against the parked value fails that slicer (detail
3). They are judged before the searched one, since a stuck parked slicer starves the search. The
searched slicer's own half-mate is parked too but decides nothing while the other half is sound
(every bit then selects the searched slicer): it is counted when the other half is searched, so
each slicer is judged as a parked one in the state that parks it. A failure writes the searched
slicer's register only when it is that slicer's own (detail 1 or 2); after a parked slicer's
failure the searched slicer's register keeps its last good code, so the registers say what the
slicers hold.

The contracts search both P (then both M) slicers at once; that starves one of them whenever the
other's trial decides 0 (the design note "Logic: both P slicers searched at once starve one of them"), so the logic searches one at a
time within the same two states.

## Tap training: the margined score (DR-3, DR-4, DR-11)

Input on, trims from calibration, normal DFE loop. A trial holds a tap code, waits 6 words and
counts PRBS7 errors over 8 words (128 bits); the code passes with none.

1. Sweep: every code 0..15 at margin 0. The runs of passing codes are followed during the sweep:
   the longest (the first of equal length) is the window; no passing code ends in "no window", a
   second run of 2 or more codes in "window split" (DR-3). PASSMAP keeps the sweep.
2. Narrowing. A code passes at margin k when it passes with every slicer's trim moved by +k LSB
   from its calibrated code, and again by -k LSB (-k tried only when +k passed). With the P
   slicer's threshold at +h1(c) + m and the M slicer's at -h1(c) + m, +m tests the top of the P
   slicer's conditional eye and the bottom of the M slicer's, -m the other two halves; the codes
   that pass at margin m are those with |h1(c) - h1| < eye/2 - m, h1 here being the middle of the
   two conditional eyes. Raising m narrows the window about h1 from both sides. While the window
   touches code 0 or 15 or is wider than TRAIN_W codes (reset 3), k rises by 4 LSB (about 8 mV,
   0.7 of a tap step), the last step up to the reach, and the window's two edge codes are tried at
   the new k, each dropped while it fails and the next one inward tried. A step that would empty
   the window is undone. The reach is the least room of the four calibrated trims, min(code,
   63 - code), at most 31 LSB: every trial stays inside the trim's range, and every slicer moves
   alike.
3. Centre: the window's middle; of an even window the lower middle, or the upper one when the last
   step that dropped a code dropped it at the top only (h1 then sits in the window's upper half).
   A window that still touches code 0 or 15 sets STATUS[7] (DR-11) and training goes on.
4. Vertical margin: the largest k (up to the reach) at which the chosen code passes, searched MSB
   first over 5 bits, each trial tested at +k and -k: MARGIN[4:0], with MARGIN[5] when it passed at
   the reach (the margin is at least that). In mV it is the trims' own step times k; the lane_tb
   prints it from the model's trim tables (margin_mv: the least threshold move of the four slicers
   at +-k).
5. Verify at margin 0 (every trim back at its calibrated code): the centre for 6 words, then 64
   words (1,024 bits, 8 PRBS7 periods) with no error, else "verify errors".

The registers hold the calibrated trims throughout: the offset is added on the trim pins in the
margined trials only, so every slicer is back at its calibrated code for verify and run.

What the score can reach. The window's lower edge lies at h1 - (eye/2 - m): it leaves code 0 only
when the margin exceeds eye/2 - h1. On the logic bench's lane (eye 134.7 mV) that is about 27 mV
for h1 = 40 mV, well inside the reach of 31 LSB (62 mV). Over the 14 dB channel on the transistor
lane the eye is 245..266 mV and h1 57..65 mV (pending list, training_window_wide): eye/2 - h1 is
57..76 mV, at or beyond the full reach (31 LSB of 1.92..2.20 mV), so the window there stays on code
0 and only its top edge moves; its centre is then biased up by (eye/2 - m - h1)/2, a few mV at the
full reach (case h1_track_60mv_wide_eye: a 257 mV eye, window 0..10, the nearest code) but about 2
codes when a slicer's calibrated code leaves only 15 LSB of room (case h1_track_60mv_wide_eye_pair_offsets, a
listed miss: the drawn pair's untrimmed M threshold of +31.5 mV at tt puts the M trims at 15).

The checker predicts each bit from bits 6 and 7 before it (x^7 + x^6 + 1) over the 16 bits of
each word and the last 7 of the previous one. A stuck stream predicts itself, so a word with fewer
than 3 or more than 11 ones (any 16 bits of PRBS7 hold 3 to 11) counts 16 errors and loss of lock
(DR-4).

## Time-outs and training time

Every state but idle, run and fail counts its word clocks; reaching the state's time-out register
fails with cause 8. On a good lane the states take about: cal P and cal M 2 x 98 word clocks
each (7 trials of 14 words a slicer at most); train: the sweep 16 x 14 + 2, then 56 a narrowing
step (both edge codes at +k and -k), 14 or 28 more for each code dropped, and at most 5 x 28 for
the margin search; verify 70. From reset release to run: 1,376 word clocks on the nominal lane,
1,306..1,376 with h1 forced to 40..100 mV, 670..1,378 over every case that reaches run (design
target 2,000; the specification's row 20,000); 648 before the margined score. The longest training
(every step of the reach, all 15 codes dropped, every margin trial; counted from the state machine,
not run) is about 1,260 word clocks, so TO_TRAIN resets to 1,400. The reset values of the time-outs
(240, 240, 1,400, 100: 1,980 together) bound a failing lane's sequence under the design target's
2,000, at least 27 % over the longest phase the model (tt, ss, ff) and the logic bench's cases
show (cal P 174, cal M 188, train 971, verify 72 word clocks; the logic bench prints them); design
note "Logic: the sequencer's time-outs over the design target" (400, 400, 1,400, 200 before: 2,400).

## Register port timing

Writes are taken on the rising edge of word_clk; drive reg_addr, reg_wdata and reg_we between
rising edges. The word-clock domain leaves reset two word_clk edges after rst_n rises (its
synchroniser): writes are taken from the third rising edge after release. reg_rdata follows
reg_addr combinationally.

## Figures

Logic bench, `make logic` (the Verilator and Icarus builds, then `python3 benches/logic.py`),
2026-12-20, on the lane model with the hand-written design values of
tests/cases/logic/nominal.params (written by its generator beside it, not a characterisation):
49 cases, 0 failures, 1 listed miss (tests/cases/logic/misses.txt); reset_unknown_outputs = 0;
the bench's 49 runs took 7.7 s (one core). Nominal lane (eye 134.7 mV, h1 77.0 mV at the eye centre):
run after 1,376 word clocks (from the start of cal P), trims ep 32, em 31, op 32, om 31, the
sweep's error-free codes 1..12, narrowed to 6..8 at a margin of 24 LSB, tap 7, vertical margin 29
LSB (58.0 mV), 0 PRBS7 errors in 4,096 bits of run. Each case's line (expected and seen, the word
clocks to run and the margin among them) is what the bench prints; the cases are listed in the
bench's header.

| case group | what it shows | result |
|---|---|---|
| cal_beyond_{ep,em,op,om}_{top,bottom} | a slicer 6 mV beyond either end of the reach (+70, -68 mV) fails naming that slicer (DR-2) | 8 of 8 |
| cal_inside_*_{top,bottom}, cal_48mv_*_{pos,neg} | one LSB inside each end and +-48 mV: run, every trim landed as stated above (DR-2) | 16 of 16 |
| cal_slicer40_ctle12_{ep,om} | 40 mV slicer and 12 mV CTLE offset together (52 mV) calibrate (DR-12) | 2 of 2 |
| cal_landing_sweep | 229 offsets, -56..+58 mV every 0.5 mV on all four slicers: P residuals -0.75..+0.75 LSB, M -1.50..-0.50 LSB, each inside its interval | 1 of 1 |
| cal_parked_keeps_trim | a good run (ep at +20 mV: trim 22), then op pushed 6 mV beyond its top and START: "cal op" (detail 3) in cal P, TRIM_EP still 22 (it read 0, the stopped search's code, before the repair) | 1 of 1 |
| stuck0_de_do, stuck1_de_do, stuck0_de, stuck1_do | de/do stuck after calibration: "no window" in train (DR-4) | 4 of 4 |
| tap_msb_dead | codes 8..15 act as 0..7: "window split" (DR-3) | 1 of 1 |
| h1_zero, h1_negative | the window at code 0 flagged (DR-11) | 2 of 2 |
| h1_track_{40,55,70,85,100}mv | h1 forced: the trained code within one code of the one whose tabled h1 is nearest (table below) | 5 of 5 |
| margin_vs_drive | h1 forced to 70 mV, the far-end drive 1.0, 0.85, 0.7, 0.55 of the contract's: tap 6 each time, margin 31 (at the reach), 27, 21, 16 LSB (62, 54, 42, 32 mV), falling with the eye | 1 of 1 |
| h1_track_60mv_wide_eye | h1 60 mV, drive 1.9 (a 257 mV eye, as the 14 dB channel's on the lane): window 0..10 at the reach (31 LSB), flagged, tap 5 (nearest 5) | 1 of 1 |
| h1_track_60mv_wide_eye_pair_offsets | the same with the drawn pair's untrimmed thresholds at tt (P +5.8, M +31.5 mV): M trims 15, reach 15 LSB, window 0..13, tap 7 against 5 | listed miss |
| timeout_cal_p, timeout_train, restart_after_fail | time-out cause and state; START after a failure runs again | 3 of 3 |
| manual_registers, checker_count | the register port in manual mode; 3 errors for one wrong bit, the count saturating at 65,535 | 2 of 2 |

h1 forced (the same run; h1 of code c is 11 c mV in this file):

| forced h1 | nearest code | window (margin) | trained code | vertical margin | word clocks to run |
|---|---|---|---|---|---|
| 40 mV | 4 | 2..4 (24 LSB) | 3 | 31 LSB, at the reach | 1,306 |
| 55 mV | 5 | 4..6 (24 LSB) | 5 | 30 LSB (60 mV) | 1,334 |
| 70 mV | 6 | 5..7 (24 LSB) | 6 | 31 LSB, at the reach | 1,348 |
| 85 mV | 8 | 6..8 (24 LSB) | 7 | 29 LSB (58 mV) | 1,376 |
| 100 mV | 9 | 8..10 (24 LSB) | 9 | 29 LSB (58 mV) | 1,376 |

The trained code sits below the forced h1 by a few mV because the two conditional eyes of PRBS7 on
this lane are not symmetric about +-h1: the M slicer's eye (previous bit 0) is centred 11..12 mV
above -h1 (runs of seven ones against six zeros), the P slicer's 1..2 mV below +h1, so the code
with the most margin for both is about 4..5 mV below h1 (36.0, 50.9, 65.6, 80.3, 94.9 mV for the
five cases: codes 3, 5, 6, 7, 9, the trained ones). These middles come from a numpy development
script under build/ (the file's pulse through the CTLE's H(s) by FFT, sampled at the model's eye
centre, two PRBS7 periods, the CTLE's compression), not from a committed bench. The same five
cases and the nominal one with seeds 2..7 (outside the bench) gave the same codes but once 4 for
55 mV.

The logic fault, tests/cases/faults/logic_search_inverted.patch (the search's decision
inverted), applied with `patch -p1` to a copy of the project under build/work/, rebuilt with
`make build/verilator/logic_tb/logic_tb build/icarus/reset_tb.vvp` and run with
`python3 benches/logic.py`: cases = 49, failures = 29, the nominal case among them (trims at
0 and 63).

Size: `make logic-synth` (Yosys 0.69: read_slang, synth, check, an assertion that no latch is
left, the kit's flops and gates from sg13g2_stdcell_typ_1p20V_25C.lib by dfflibmap and abc),
2026-12-21: no latch, no check problem; 2,845 cells (394 flip-flops; 2,882 and 403 before the word's
load mux went, 2026-12-20), 43,545 um^2 (design target
3,000 cells; 2,521 cells before the margined score). The margined score first came to 3,240 cells;
calibration's parked-slicer counters went from four to the two that can decide (design note
"Logic: the margined score over the cell budget"). A latch planted in a copy (an incomplete
combinational assignment) stops it with "Assertion failed: selection is not empty". Timing and
routing come with the OpenROAD flow (later work).
