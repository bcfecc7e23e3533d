#!/usr/bin/env python3
"""DR-9's sweep: the tap table of the specpair with +-40 mV of pair offset trimmed out (the design
review, DR-9; the architecture, Blocks: strongarm).

A pair offset of +40 mV trimmed out leaves the input devices at the operating point of a slicer
whose trim holds its threshold at +40 mV: the trims of both slicers are set to the code whose
threshold is nearest +40 mV (and -40 mV), read from the P slicer's trim table at this corner, and
the tap table is taken there (h1 = (V_P - V_M)/2, which an offset common to both slicers leaves
unchanged). Prints, for trims at 32 and at each of the two codes: h1 at code 15, the largest and
smallest step, and the trim code used. Development script (a make target), not a signoff bench.

CLI: python3 benches/tap_sweep.py [corner]   (default ss, the corner of the tap rows)
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import slicer_char  # noqa: E402

OFFSET_MV = 40.0


def nearest_code(thr, target):
    """The trim code whose threshold is nearest target (mV)."""
    return min(range(64), key=lambda k: abs(thr[k] - target))


def summary(h1):
    steps = [h1[k + 1] - h1[k] for k in range(15)]
    return h1[15], max(steps), min(steps)


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "ss"
    try:
        c = common.corner(name)
        folder = common.workdir("tap_sweep", name)
        netlist = common.cells_netlist()
        vcm, rsrc = slicer_char.operating_point(c, netlist, folder)
        thr = slicer_char.trim_table(c, netlist, folder, vcm, rsrc, slicers="P")["P"]["thr"]
        cases = [("none", 32), ("+40", nearest_code(thr, OFFSET_MV)), ("-40", nearest_code(thr, -OFFSET_MV))]
        rows = []
        for label, code in cases:
            h1, vp, vm = slicer_char.tap_table(c, netlist, folder / f"trim{code}", vcm, rsrc, trimp=code, trimm=code)
            rows.append((label, code, h1))
    except common.BenchError as e:
        common.fail(str(e))
    print(f"corner = {name}")
    print(f"vcm_v = {vcm:.4f}")
    for label, code, h1 in rows:
        reach, smax, smin = summary(h1)
        tag = {"none": "off0", "+40": "offp40", "-40": "offm40"}[label]
        print(f"{tag}.trim_code = {code}")
        print(f"{tag}.trim_thr_mv = {thr[code]:.2f}")
        print(f"{tag}.tap_max_mv = {reach:.2f}")
        print(f"{tag}.tap_step_max_mv = {smax:.2f}")
        print(f"{tag}.tap_step_min_mv = {smin:.2f}")
        print(f"{tag}.h1_mv = " + " ".join(f"{x:.2f}" for x in h1))
    worst_reach = min(summary(h1)[0] for _, _, h1 in rows)
    worst_step = max(summary(h1)[1] for _, _, h1 in rows)
    print(f"worst.tap_max_mv = {worst_reach:.2f}")
    print(f"worst.tap_step_max_mv = {worst_step:.2f}")


if __name__ == "__main__":
    main()
