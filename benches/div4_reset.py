"""div4 alone: its reset to a known phase and its ck -> ck250 delay at a corner.

ck is ideal (1 GHz, 50 ps edges); ck250 carries 45 fF (both deser4 load flops, the logic's
clock input, wire). rstb is released three times, with ck low and with ck high, and asserted
once while ck250 is high. The contract: rstb low clears ck250 (and holds it low), and after each
release ck250 rises on the second rising ck edge, then divides by 4 with 50 % duty.

Usage: python3 benches/div4_reset.py [--corner tt|ss|ff|ss_cold]
Prints div4_reset_failures (0 when every release gives the known phase) and exits 1 if not 0.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, BenchError, cells_netlist, corner, header, run_ngspice, workdir  # noqa: E402
from dr1_deser import crossings, load_waves  # noqa: E402

T_CK = 1e-9
T_RISE0 = 0.5e-9      # first rising 50 % crossing of ck
CK_EDGE = 50e-12
C_CK250 = 45e-15
# (assert, release) times of rstb, ns: low from 0 (ck low at release), then low while ck is high
# and ck250 low, then asserted while ck250 is high and released with ck high
RESETS = [(0.0, 2.25), (6.7, 8.25), (10.7, 13.75)]
T_STOP = 22e-9


def deck(c):
    pts = ["0 0"]
    for k, (a, r) in enumerate(RESETS):
        if k:
            pts += [f"{a}n {{vdd}}", f"{a + 0.05}n 0"]
        pts += [f"{r - 0.05}n 0", f"{r}n {{vdd}}"]
    return "\n".join([
        "* div4 reset phase and delay", header(c),
        cells_netlist([ROOT / "circuits/dff.spice", ROOT / "circuits/div4.spice"]),
        "Vdd vdd 0 {vdd}",
        f"Vck ck 0 PULSE(0 {{vdd}} {T_RISE0 - CK_EDGE / 2:.4e} {CK_EDGE:.3e} {CK_EDGE:.3e} {T_CK / 2 - CK_EDGE:.4e} {T_CK:.3e})",
        f"Vr rstb 0 PWL({' '.join(pts)})",
        "X1 ck rstb ck250 vdd 0 div4",
        f"C1 ck250 0 {C_CK250:.3e}",
        f".tran 10p {T_STOP:.4e}", ".control", "set num_threads=1", "set wr_singlescale",
        "set wr_vecnames", "run", "wrdata div4.txt v(ck) v(rstb) v(ck250)", ".endc", ".end"]) + "\n"


def analyse(w, vdd):
    t, mid = w["t"], vdd / 2
    ck_r = crossings(t, w["v(ck)"], mid, 1)
    c_r, c_f = crossings(t, w["v(ck250)"], mid, 1), crossings(t, w["v(ck250)"], mid, -1)
    fails, delays_r, delays_f = 0, [], []
    for k, (a, r) in enumerate(RESETS):
        a, r = a * 1e-9, r * 1e-9
        end = RESETS[k + 1][0] * 1e-9 if k + 1 < len(RESETS) else T_STOP
        if k:   # asserted: ck250 low within 0.5 ns and no rise until the release
            if np.interp(a + 0.5e-9, t, w["v(ck250)"]) > mid or np.any((c_r > a) & (c_r < r)):
                fails += 1
        edges = ck_r[ck_r > r]
        rises = c_r[(c_r > r) & (c_r < end)]
        falls = c_f[(c_f > r) & (c_f < end)]
        # the known phase: first rise after the second ck edge, before the third; period 4 ns
        if not len(rises) or not edges[1] < rises[0] < edges[2]:
            fails += 1
            continue
        if len(rises) > 1 and np.any(abs(np.diff(rises) - 4 * T_CK) > 20e-12):
            fails += 1
        delays_r += [x - ck_r[ck_r < x][-1] for x in rises]
        delays_f += [x - ck_r[ck_r < x][-1] for x in falls]   # before the next assertion: clock-made
    return fails, 1e12 * np.mean(delays_r), 1e12 * np.mean(delays_f)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, help="tt (default), ss, ff or ss_cold; under signoff its corner")
    a = ap.parse_args()
    try:
        c = corner(a.corner)
        folder = workdir("div4_reset", c["name"])
        run_ngspice(deck(c), folder, "div4")
        fails, d_r, d_f = analyse(load_waves(folder / "div4.txt"), c["vdd"])
    except (BenchError, OSError, ValueError, IndexError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"corner = {c['name']}")
    print(f"div4_ck_to_ck250_rise_ps = {d_r:.4g}")
    print(f"div4_ck_to_ck250_fall_ps = {d_f:.4g}")
    print(f"div4_reset_failures = {fails}")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
