#!/usr/bin/env python3
"""Development script, not a signoff bench: the lane's common mode at the pair's sampling instants
and the aperture from the pair's whole timing run (benches/slicer_timing.py run_pair) and from its
short run (slicer_timing.lane_cm, which the slicer benches take), both at the CTLE's operating point
of one corner, with the CPU seconds of each; the whole run's CM also per overdrive of its loop.
Design note "Slicer tap: at the lane's common mode h1 at code 15 is under 150 mV at ss".

CLI: python3 benches/dev/lane_cm_compare.py CORNER [short|full|both]
"""
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import common  # noqa: E402
import slicer_char  # noqa: E402
import slicer_timing as st  # noqa: E402


def child_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def cm_by_overdrive(c, cells, folder, vcm, rsrc, aperture_ps):
    """{overdrive: mean CM (V)} at the whole run's loop instants, from its waveform file."""
    _, info = st.build(c, cells, vcm, rsrc)
    d = np.loadtxt(Path(folder) / "waves.txt")
    t, clk, clkb = d[:, 0], d[:, 1], d[:, 3]
    cm = 0.5 * (d[:, 13] + d[:, 15])
    got = {}
    for s in info["loop_slots"]:
        tc = st.crossing(t, clk if s % 2 == 0 else clkb, c["vdd"] / 2, st.tslot(s) - 0.1e-9, True)
        got.setdefault(info["plan"].slots[s]["tag"][1], []).append(np.interp(tc + aperture_ps * 1e-12, t, cm))
    return {od: float(np.mean(v)) for od, v in got.items()}


def main():
    c = common.corner(sys.argv[1])
    which = sys.argv[2] if len(sys.argv) > 2 else "both"
    cells = common.cells_netlist()
    base = common.workdir("lane_cm_compare", c["name"])
    vcm, rsrc = slicer_char.operating_point(c, cells, base)
    print(f"{c['name']}: CTLE CM {vcm * 1e3:.2f} mV through {rsrc:.1f} ohm")
    runs = {"short": lambda f: st.lane_cm(c, cells, f, vcm, rsrc),
            "full": lambda f: st.run_pair(c, cells, f, vcm, rsrc)}
    for name in (["short", "full"] if which == "both" else [which]):
        folder = base / name
        folder.mkdir(parents=True, exist_ok=True)
        t0 = child_cpu()
        out = runs[name](folder)
        print(f"{c['name']} {name}: CM at the instants {out['cm_inst_v'] * 1e3:.2f} mV, aperture "
              f"{out['aperture_ps']:.2f} ps, even P threshold {out['thr_ieP_mv']:.2f} mV, CPU {child_cpu() - t0:.1f} s",
              flush=True)
        if name == "full":
            per = cm_by_overdrive(c, cells, folder, vcm, rsrc, out["aperture_ps"])
            print(f"{c['name']} full, CM by loop overdrive: "
                  + ", ".join(f"{od:g} mV {v * 1e3:.2f}" for od, v in sorted(per.items())), flush=True)


if __name__ == "__main__":
    main()
