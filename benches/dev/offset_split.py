#!/usr/bin/env python3
"""Development script, not a signoff bench: the offset bench (benches/slicer_offset.py, run as
signoff runs it, with a header and cells' netlist of our own) with the kit's mismatch on one group of
devices only (mm_ok=0 on every other kit device), to split the untrimmed offset into its sources.
A device with mm_ok=0 draws no random number (a three-device deck, 2026-12-21 15:41 UTC: the next
device took the draw the switched-off one had), so the group's draws are not those of the full
sample with the same seed: each run is a sample of the group's own spread.

Groups: core (the StrongARM's own 15 devices), aux (its auxiliary pair and footer XMAR, XMAL,
XMFA), dac (every device of slicer_dac and slicer_bias, the resistors included), none (no device:
the bench's systematic offset at the corner's nominal devices), rest (every kit device outside
those cells: the selecting latch, the retime flop, the tap code's inverters, the CTLE).

CLI: python3 benches/dev/offset_split.py CELLS_SPICE CORNER SEED GROUP OUT_DIR
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
AUX = {"XMAR", "XMAL", "XMFA"}
SUBS = {"core": ("strongarm",), "aux": ("strongarm",), "dac": ("slicer_dac", "slicer_bias"), "none": ()}


def off(line, group, sub):
    """The device line with mm_ok=0 where it is a kit device outside the group."""
    name = line.split()[0].upper()
    kit = re.search(r"\s(sg13_lv_nmos|sg13_lv_pmos|sg13_hv_nmos|sg13_hv_pmos|rppd|rhigh|rsil)\s", line + " ")
    if not name.startswith("X") or not kit:
        return line
    if group == "rest":
        return line if sub not in ("strongarm", "slicer_dac", "slicer_bias") else line.rstrip("\n") + " mm_ok=0\n"
    inside = sub in SUBS[group] and (group == "dac" or (name in AUX) == (group == "aux"))
    return line if inside else line.rstrip("\n") + " mm_ok=0\n"


def netlist(text, group):
    out, sub, lines = [], None, text.splitlines(keepends=True)
    i = 0
    while i < len(lines):
        line = lines[i]
        head = line.split()
        if head and head[0].lower() == ".subckt":
            sub = head[1]
        elif head and head[0].lower() == ".ends":
            sub = None
        # join the device's continuation lines so mm_ok lands on its last one
        j = i + 1
        while j < len(lines) and lines[j].startswith("+"):
            j += 1
        block = "".join(lines[i:j])
        if head and sub and not head[0].startswith(("*", ".")):
            parts = block.rstrip("\n")
            block = off(parts + "\n", group, sub)
        out.append(block)
        i = j
    return "".join(out)


def main():
    cells, corner, seed, group, out = Path(sys.argv[1]), sys.argv[2], int(sys.argv[3]), sys.argv[4], Path(sys.argv[5])
    out.mkdir(parents=True, exist_ok=True)
    sys.path.insert(0, str(ROOT / "benches"))
    import common
    (out / "header.spice").write_text(common.header(common.corner(corner), seed))
    (out / "cells.spice").write_text(netlist(cells.read_text(), group))
    env = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_HEADER=str(out / "header.spice"),
               SIGNOFF_NETLIST=str(out / "cells.spice"), SIGNOFF_DIR=str(out), OMP_NUM_THREADS="1")
    done = subprocess.run([sys.executable, str(ROOT / "benches/slicer_offset.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True)
    (out / "bench.err").write_text(done.stderr)
    print(done.stdout, end="")
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
