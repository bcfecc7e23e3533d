# Characterisation: over its CPU budget at one corner

**Seen.** The architecture gives the characterisation 200 CPU s a corner (Budgets: CI; DR-10).
At tt on 2026-12-20, with five other helpers' runs on the same eight cores, the stages of
`python3 benches/characterise.py --corner tt` took (CPU s): the CTLE's operating point, ac,
noise and DC sweep 1 + 1; the single symbols through both channels with PRBS7 through the front
end, one transient, 31..40; the zeroing residual 9..14; the clock-only lane run 26..32; the slicer
pair's timing transient (benches/slicer_timing.py) 166 before its retime deck; the slicer trim scan
(benches/slicer_char.py, 64 codes of one slicer in one 394 ns transient) more than 250 for the P
slicer alone, before the M slicer, the 32 tap codes, the kickback and the noise run.

**Cause.** The front end's own runs fit (about 90 s). The slicer pair's transients carry the
whole pair (two StrongARMs, latch, flop) over hundreds of clock cycles: each trim code costs about
six cycles of locate and count, each cycle about 0.7 s of CPU at tt.

**Fix.** Not in this file's reach: the slicer benches' functions are the slicer helpers' (their
cycle counts per code set the cost). Recorded for them and the lead: fewer cycles a code (the
per-bit weights need the six single-bit codes and code 0, not all 64), or the trim and tap scans
in one transient. The front-end runs stay as they are.

**Run.** `python3 benches/characterise.py --corner tt`, 2026-12-20 (the run stopped in the slicer
trim scan, which raised an error of its own: "decisions all 1 ... no 50 % point there").
