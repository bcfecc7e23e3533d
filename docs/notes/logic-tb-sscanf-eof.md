# Logic bench: the parameter file read as empty

**Seen.** The logic bench stopped at time 0: "lacks the slicers' thr0 or trim_w", with the keys
in the file.

**Cause.** Verilator's $sscanf returns -1 (end of input) when a line ends before the format
does, even after converting items; the bench read every line with a seven-item format, so the
one-value keys never counted.

**Fix.** The key is read first; one-value keys are read with a two-item format, tables with
theirs, and each checks its own item count.

**Run.** The bench read the file and ran its cases.
