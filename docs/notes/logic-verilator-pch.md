# Logic bench: Verilator rebuild stopped by stale precompiled headers

**Seen.** `make build/verilator/logic_tb/logic_tb` after a change to the bench: "one or more PCH
files were found, but they were invalid", then "fatal error: Vlogic_tb__pch.h.slow: No such
file"; the binary was gone and a second `make` said there was nothing to do.

**Cause.** Verilator's generated makefile keeps the precompiled headers (*.gch) of the last
build, but the headers they were made from changed with the regenerated sources; the compiler
refuses the stale files and has no plain header to fall back on.

**Fix.** The Makefile's logic_tb rule deletes the *.gch files in its object folder before it runs
Verilator; the lane_tb rule beside it does the same.

**Run.** The bench changed and rebuilt with `make build/verilator/logic_tb/logic_tb`: built.
