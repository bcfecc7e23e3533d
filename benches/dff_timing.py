"""The dff's own setup and hold times and clock-to-q at a corner (one transient, four flops).

Four copies of the dff share one clock (1 GHz, 50 ps edges, like the clkbuf's output). Every
second rising edge is a test edge; the edge between restores q. At test edge i each copy's
data edge sits a swept offset from the clock edge:
  setup, rising and falling data: d changes at edge - x_i and changes back 400 ps after it;
  hold, capturing a 1 and a 0: d is set 400 ps before the edge and changes away at edge + x_i.
x_i runs from +150 ps down to -60 ps in 3 ps steps. A cycle passes if q takes the intended
value with a clock-to-q within 10 % of its value at the largest offset. Setup (hold) time is the
smallest offset that passes, for the worse of the two data polarities. The deserialiser's
arrival margins (benches/dr1_deser.py) less these times are its setup and hold margins.

Usage: python3 benches/dff_timing.py [--corner tt|ss|ff|ss_cold]
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, BenchError, cells_netlist, corner, header, run_ngspice, workdir  # noqa: E402
from dr1_deser import crossings, load_waves, pwl  # noqa: E402

T_CK = 1e-9
T_FIRST = 2e-9        # first tested rising clock edge (50 % crossing)
CK_EDGE = 50e-12      # 0-100 %
D_EDGE = 30e-12
OFFSETS = np.arange(150e-12, -60e-12 - 1e-15, -3e-12)
C_Q = 10e-15          # q load: next flop's input and wire


def deck(c):
    vdd = c["vdd"]
    n = len(OFFSETS)
    edges = [T_FIRST + 2 * i * T_CK for i in range(n)]   # test edges; restore edges between
    srcs = {}
    # setup: d goes to the new value at edge - x, back at edge + 400 ps
    for name, new in (("su_r", 1), ("su_f", 0)):
        pts = [(0.0, vdd * (1 - new))]
        for e, x in zip(edges, OFFSETS):
            a = e - x
            pts += [(a - D_EDGE / 2, vdd * (1 - new)), (a + D_EDGE / 2, vdd * new),
                    (e + 400e-12 - D_EDGE / 2, vdd * new), (e + 400e-12 + D_EDGE / 2, vdd * (1 - new))]
        srcs[name] = pts
    # hold: d goes to the value to capture 400 ps before the edge, away from it at edge + x
    for name, keep in (("ho_1", 1), ("ho_0", 0)):
        pts = [(0.0, vdd * (1 - keep))]
        for e, x in zip(edges, OFFSETS):
            a = e - 400e-12
            pts += [(a - D_EDGE / 2, vdd * (1 - keep)), (a + D_EDGE / 2, vdd * keep),
                    (e + x - D_EDGE / 2, vdd * keep), (e + x + D_EDGE / 2, vdd * (1 - keep))]
        srcs[name] = pts
    half = T_CK / 2 - CK_EDGE
    lines = ["* dff setup / hold / clock-to-q sweep", header(c),
             cells_netlist([ROOT / "circuits/dff.spice"]),
             "Vdd vdd 0 {vdd}",
             f"Vck ck 0 PULSE(0 {{vdd}} {T_FIRST - CK_EDGE / 2 - 2 * T_CK:.4e} {CK_EDGE:.3e} {CK_EDGE:.3e} {half:.4e} {T_CK:.3e})"]
    for name, pts in srcs.items():
        lines += [f"Vd{name} d{name} 0 PWL({pwl(pts)})",
                  f"X{name} d{name} ck q{name} qb{name} vdd 0 dff",
                  f"Cq{name} q{name} 0 {C_Q:.3e}"]
    t_stop = edges[-1] + 0.8e-9
    probes = " ".join(["v(ck)"] + [f"v(q{k})" for k in srcs])
    lines += [f".tran 5p {t_stop:.4e}", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata dff.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n", edges


def analyse(w, edges, vdd):
    t, mid = w["t"], vdd / 2
    out = {}
    for name, want in (("su_r", 1), ("su_f", 0), ("ho_1", 1), ("ho_0", 0)):
        q = w[f"v(q{name})"]
        qx = crossings(t, q, mid, 1 if want else -1)
        tcq = []
        for e in edges:
            after = qx[(qx > e) & (qx < e + 0.45e-9)]
            level = np.interp(e + 0.45e-9, t, q) > mid
            tcq.append(after[0] - e if len(after) and level == bool(want) else np.inf)
        tcq = np.array(tcq)
        if not np.isfinite(tcq[0]):
            raise BenchError(f"flop {name} fails even at the largest offset: the cell does not work")
        ok = tcq <= 1.1 * tcq[0]
        # the smallest offset from which every larger offset passes
        k = 0
        while k < len(ok) and ok[k]:
            k += 1
        out[name] = (OFFSETS[k - 1] if k else np.nan, tcq[0])
    return {
        "dff_setup_ps": 1e12 * max(out["su_r"][0], out["su_f"][0]),
        "dff_hold_ps": 1e12 * max(out["ho_1"][0], out["ho_0"][0]),
        "dff_ck_to_q_rise_ps": 1e12 * out["su_r"][1],
        "dff_ck_to_q_fall_ps": 1e12 * out["su_f"][1],
    }


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, help="tt (default), ss, ff or ss_cold; under signoff its corner")
    a = ap.parse_args()
    try:
        c = corner(a.corner)
        text, edges = deck(c)
        folder = workdir("dff_timing", c["name"])
        run_ngspice(text, folder, "dff")
        figs = analyse(load_waves(folder / "dff.txt"), edges, c["vdd"])
    except (BenchError, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"corner = {c['name']}")
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
