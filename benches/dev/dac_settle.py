#!/usr/bin/env python3
"""Development script, not a signoff bench: how far the P slicer's DAC output (vr - vl) has settled
after a tap code step at the instants the tap bench reads, on the cells' netlist in force (the drawn
pair's extraction unless $SIGNOFF_NETLIST is set). One transient of the tap bench's own deck
(benches/slicer_soft.py deck: its code timing, settling cycles and read levels) over P at trims 32,
tap codes 0, 1, ..., 7 (neighbours: no settling cycle, the code moves 0.45 period before the first
read), then 15 and 0 (one settling cycle each). For each step it prints the step of vr - vl, the part
of it still to come at the first and the second read's clock rise (the value at the point's end
taken as settled), that part as mV of threshold (the step's share of the threshold's per-code step
given on the command line), and the 10..90 % time of the step's taptb line.

CLI: python3 benches/dev/dac_settle.py CORNER DRIVE_V RSRC_OHM THR_STEP_MV
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import common  # noqa: E402
import rawfile  # noqa: E402
import slicer_char as sc  # noqa: E402
import slicer_soft as ss  # noqa: E402

CODES = [0, 1, 2, 3, 4, 5, 6, 7, 15, 0]


def points(step_mv):
    """The bench's points: P at trims 32, guessed on the per-code step."""
    return [ss.point(1, 32, 32, k, k * step_mv) for k in CODES]


def simulate(c, drive, rsrc, pts, folder):
    """Run the bench's deck with vr, vl and the taptb lines saved; (raw, plan)."""
    text, plan = ss.deck(c, common.cells_netlist(), pts, drive, rsrc)
    nodes = "v(xdut.vrp) v(xdut.vlp) " + " ".join(f"v(xdut.taptb{k})" for k in range(1, 16))
    text = text.replace(".save ", f".save {nodes} ").replace("write soft.raw ", f"write soft.raw {nodes} ")
    common.run_ngspice(text, folder, "dac_settle")
    return rawfile.read_raw(Path(folder) / "soft.raw"), plan


def at(t, y, x):
    return float(np.interp(x, t, y))


def report(raw, plan, step_mv, vdd):
    t = raw["time"]
    dv = raw["v(xdut.vrp)"] - raw["v(xdut.vlp)"]
    tclk = lambda k: sc.T0 + k * sc.T  # noqa: E731
    for i in range(1, len(CODES)):
        first, lv = plan[i]
        t_step = tclk(plan[i - 1][0] + len(plan[i - 1][1])) - 0.45 * sc.T
        before = at(t, dv, t_step)
        end = at(t, dv, tclk(first + len(lv)) - 0.46 * sc.T)
        r1 = at(t, dv, tclk(first)) - end
        r2 = at(t, dv, tclk(first + 1)) - end
        k = max(CODES[i], CODES[i - 1])
        y = raw[f"v(xdut.taptb{k})"]
        m = (t > t_step - 0.1e-9) & (t < t_step + 1.5e-9)
        tm, ym = t[m], y[m]
        lo, hi = (0.1 * vdd, 0.9 * vdd)
        rising = ym[-1] > ym[0]
        cross = lambda lev: float(tm[np.argmax(ym > lev)] if rising else tm[np.argmax(ym < lev)])  # noqa: E731
        edge = abs(cross(hi if rising else lo) - cross(lo if rising else hi))
        full = end - before
        per_mv = step_mv * abs(CODES[i] - CODES[i - 1]) / full if full else float("nan")
        print(f"{CODES[i-1]:2d} -> {CODES[i]:2d}: step {1e3*full:8.2f} mV of vr-vl, dwell to first read "
              f"{1e12*(tclk(first)-t_step):5.0f} ps, left at first read {1e3*r1:7.3f} mV ({r1*per_mv:6.3f} mV of "
              f"threshold), at second {1e3*r2:7.3f} mV ({r2*per_mv:6.3f} mV), taptb{k} 10-90 % {1e12*edge:5.0f} ps")


def main():
    c = common.corner(sys.argv[1])
    drive, rsrc, step = float(sys.argv[2]), float(sys.argv[3]), float(sys.argv[4])
    folder = common.workdir("dac_settle", c["name"])
    raw, plan = simulate(c, drive, rsrc, points(step), folder)
    report(raw, plan, step, c["vdd"])


if __name__ == "__main__":
    main()
