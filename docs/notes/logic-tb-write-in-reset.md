# Logic bench: a register write lost in reset

**Seen.** Logic bench, case restart_after_fail (on the lane model with the hand-written nominal
parameters): the short cal M time-out and the START written right after reset release had no
effect; the run went through to run in 648 word clocks.

**Cause.** The bench wrote on the first word clock after release. The word-clock domain leaves
reset two word-clock edges after rst_n rises (its synchroniser), so the register block was still
in reset and dropped both writes. The logic behaves as specified; the bench was early.

**Fix.** The bench waits four word clocks after release before writing; the datasheet states that
the register port takes writes from the third word clock after reset release.

**Run.** `logic_tb +case=restart_after_fail`: time-out in cal M, then run after START.
