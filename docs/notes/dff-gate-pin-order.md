# dff: pass gates wired with gate and source swapped

**Failure.** The first cut of the flip-flop never changed its output: in the dff setup/hold
sweep (benches/dff_timing.py, tt) q stayed at 0 whatever d did, so every cycle failed and
the sweep printed its end values (-60 ps) for setup and hold and an infinite clock-to-q.

**Cause.** The four pass-gate devices of the master and slave latches were written
`XMt1n d m ckn vss ...` (drain, *gate = m*, *source = ckn*): the kit's device pins are
drain, gate, source, bulk, and the latch node and the clock had been swapped. The "pass
gate" became a transistor gated by its own output, and the latches were never written.

**Fix.** `XMt1n d ckn m vss`, `XMt1p d ckp m vdd`, `XMt2n mb ckp s vss`, `XMt2p mb ckn s vdd`
in both dff and dffr. A one-flop deck with a toggling d then showed q following d on each
rising edge. Lesson kept: a new cell gets a functional check before any sweep
that would hide a dead cell behind its end values.
