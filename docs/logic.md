# rx_core: the lane's logic (datasheet)

Synthesisable SystemVerilog under rtl/, one block a file: the 2:1 stage (rx_deser2), the reset
synchroniser (rx_reset_sync), the register block (rx_regs), the PRBS7 checker (rx_prbs7_check),
offset calibration (rx_offset_cal), tap training (rx_tap_train), the sequencer (rx_sequencer), the
tap's thermometer decoder (rx_tap_therm) and the top, rx_core, which only wires them. It follows
the architecture's "Logic" section and the contracts' port list; where it differs (calibration
searches one slicer at a time) the section below says why.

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

Word order (DR-1): w8 = {dodd[3], de[3], ..., dodd[0], de[0]} taken on each ck250 fall; word =
{w8 later, w8 earlier}. The word changes on the ck250 fall; word_clk toggles on the ck250 rise, so
the word is steady 2 ns either side of a word_clk edge.

## Registers (16 bits, address reg_addr)

| addr | name | access | fields |
|---|---|---|---|
| 0x00 | CTRL | rw | [0] START: write 1 to (re)start from cal P, reads 0; [1] MANUAL; [2] ZERO (zero's value in manual mode); [3] CLEAR: write 1 to clear the error count, reads 0; [4] AUTOSTART (reset 1): the sequence starts by itself after reset |
| 0x01 | STATUS | ro | [2:0] state; [3] cal_done; [4] train_done; [5] fail; [6] lock (the last word error-free and balanced); [7] the chosen window touches code 0 or 15 (DR-11 flag) |
| 0x02 | FAULT | ro | [3:0] fail cause; [5:4] detail (calibration); [10:8] the state the failure or time-out happened in |
| 0x03..0x06 | TRIM_EP, TRIM_EM, TRIM_OP, TRIM_OM | rw in manual | [5:0] trim code (reset 32); written by calibration at the end of each slicer's search |
| 0x07 | TAP | rw in manual | [3:0] tap code (reset 0); written by training with the window's centre |
| 0x08 | ERRCNT | ro | PRBS7 errors, saturating at 0xFFFF; cleared by CLEAR and on entering run |
| 0x09 | PASSMAP | ro | bit k: tap code k was error-free in the sweep |
| 0x0A | WINDOW | ro | [3:0] first and [7:4] last code of the chosen run; [11:8] the tap code in the register |
| 0x0B | CYCLES | ro | word clocks from the start of cal P to run (saturating) |
| 0x0C..0x0F | TO_CALP, TO_CALM, TO_TRAIN, TO_VERIFY | rw | time-out of each state in word clocks (reset 400, 400, 700, 200) |

Other addresses read 0; writes to read-only registers and, outside manual mode, to the trims and
the tap are ignored. In manual mode the sequence stays idle and the pins take the registers
(zero from CTRL.ZERO); the error count runs in every state.

## States and fail causes

| state | code | pins | leaves on |
|---|---|---|---|
| idle | 0 | registers; zero = 0 (manual: CTRL.ZERO) | START, or once after reset with AUTOSTART |
| cal P | 1 | zero = 1, tap 0; ep, then op searched, the other three at code 0 | both trimmed, or a calibration failure, or time-out |
| cal M | 2 | zero = 1, tap 0; em, then om searched, the other three at code 63 | both trimmed (cal_done), or a failure, or time-out |
| train | 3 | zero = 0, trims from the registers, tap swept 0..15 | a window (to verify), no window, split, or time-out |
| verify | 4 | the window's centre | 64 words error-free (train_done, run), or errors, or time-out |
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
fails (detail 2). Trim result: the largest code whose threshold is below zero, within one LSB.

Reaching one slicer with no device in the loop (FC-1): the other three are parked at the trim end
where they decide the value that selects the searched slicer (code 0 decides 1 and selects P; 63
decides 0 and selects M), so the searched slicer decides every other bit. Each bit's slicer is
known from the previous bit (dmux = previous ? P : M) and the bit's half (even bits of the word
are the even half's). The parked slicers' own decisions are counted over the search; a majority
against the parked value fails that slicer (detail 3). Parked slicers are judged before the
searched one, since a stuck parked slicer starves the search.

The contracts search both P (then both M) slicers at once; that starves one of them whenever the
other's trial decides 0 (the design note "Logic: both P slicers searched at once starve one of them"), so the logic searches one at a
time within the same two states.

## Tap training (DR-3, DR-4, DR-11)

Input on, trims from calibration, normal DFE loop. For each code 0..15: wait 6 words, count PRBS7
errors over 8 words (128 bits); the code passes with none. The runs of passing codes are followed
during the sweep: the longest (the first of equal length) is the window and its centre (the lower
middle of an even run) the tap; no passing code ends in "no window", a second run of 2 or more
codes in "window split"; a window touching code 0 or 15 sets STATUS[7] and training goes on.
Verify: the centre for 6 words, then 64 words (1,024 bits, 8 PRBS7 periods) with no error, else
"verify errors".

The checker predicts each bit from bits 6 and 7 before it (x^7 + x^6 + 1) over the 16 bits of
each word and the last 7 of the previous one. A stuck stream predicts itself, so a word with fewer
than 3 or more than 11 ones (any 16 bits of PRBS7 hold 3 to 11) counts 16 errors and loss of lock
(DR-4).

## Time-outs and training time

Every state but idle, run and fail counts its word clocks; reaching the state's time-out register
fails with cause 8. On a good lane the states take about: cal P and cal M 2 x 98 word clocks
each (7 trials of 14 words a slicer at most), train 16 x 14 + 2, verify 70. From reset release to
run: 648 word clocks on the nominal lane (design target 2,000; the specification's row 20,000). The reset values
of the time-outs (400, 400, 700, 200: 1,700 together) bound a failing lane's sequence under the
design target too.

## Register port timing

Writes are taken on the rising edge of word_clk; drive reg_addr, reg_wdata and reg_we between
rising edges. The word-clock domain leaves reset two word_clk edges after rst_n rises (its
synchroniser): writes are taken from the third rising edge after release. reg_rdata follows
reg_addr combinationally.

## Figures

Logic bench, `python3 benches/logic.py` (after `make build`), 2026-12-20, on the lane model with
the hand-written design values of tests/cases/logic/nominal.params (written by its generator
beside it, not a characterisation): 39 cases, 0 failures; reset_unknown_outputs = 0. The same
under `signoff sim` on a scratch configuration holding only the logic bench: logic_bench 0,
logic_cases 39, logic_reset 0, all met. Nominal lane: run after 648 word clocks (from the start
of cal P), trims ep 32, em 31, op 32, om 31 (every residual within one 2 mV LSB), error-free tap
codes 1..12, tap 6, 0 PRBS7 errors in 4,096 bits of run. Each case's line (expected and seen) is
what the bench prints; the cases are listed in the bench's header.

| case group | what it shows | result |
|---|---|---|
| cal_beyond_{ep,em,op,om}_{top,bottom} | a slicer 6 mV beyond either end of the reach (+70, -68 mV) fails naming that slicer (DR-2) | 8 of 8 |
| cal_inside_*_{top,bottom}, cal_48mv_*_{pos,neg} | one LSB inside each end and +-48 mV: run, every trim within one LSB (DR-2) | 16 of 16 |
| cal_slicer40_ctle12_{ep,om} | 40 mV slicer and 12 mV CTLE offset together (52 mV) calibrate (DR-12) | 2 of 2 |
| stuck0_de_do, stuck1_de_do, stuck0_de, stuck1_do | de/do stuck after calibration: "no window" in train (DR-4) | 4 of 4 |
| tap_msb_dead | codes 8..15 act as 0..7: "window split" (DR-3) | 1 of 1 |
| h1_zero, h1_negative | the window at code 0 flagged (DR-11) | 2 of 2 |
| timeout_cal_p, timeout_train, restart_after_fail | time-out cause and state; START after a failure runs again | 3 of 3 |
| manual_registers, checker_count | the register port in manual mode; 3 errors for one wrong bit, the count saturating at 65,535 | 2 of 2 |

The logic fault, tests/cases/faults/logic_search_inverted.patch (the search's decision
inverted), applied with `patch -p1` to a copy of the project in /tmp, rebuilt with `make
build/verilator/logic_tb/logic_tb build/icarus/reset_tb.vvp` and run with
`python3 benches/logic.py`: cases = 39, failures = 20, the nominal case among them (trims at
0 and 63).

Size: `make logic-synth` (Yosys 0.69: read_slang, synth, check, an assertion that no latch is
left, the kit's flops and gates from sg13g2_stdcell_typ_1p20V_25C.lib by dfflibmap and abc),
2026-12-20: no latch, no check problem; 2,521 cells (383 flip-flops), 39,672 um^2 (design target
3,000 cells). A latch planted in a copy (an incomplete combinational assignment) stops it with
"Assertion failed: selection is not empty". Timing and routing come with the OpenROAD flow (later
work).
