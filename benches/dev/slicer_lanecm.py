#!/usr/bin/env python3
"""Development script, not a signoff bench: the slicer pair's readings at the lane's common mode,
driven as the characterisation drives its slicer tables (benches/characterise.py table_drive: one
pair driven at d so that its sampling instants sit at PAIR_CM, the CM both pairs leave at their
instants in the pair's timing run, benches/slicer_timing.py's cm_inst_v, with its aperture).
Used for the third cut's figures in the pair's document (the tap is read there at the lane's CM,
LB-1). The cells' netlist is $SIGNOFF_NETLIST where set (the schematic pair in development), else
the project's with the drawn pair.

CLI: python3 benches/dev/slicer_lanecm.py CORNER PAIR_CM_V APERTURE_PS tap|reach|trim|repeat [DRIVE_V]
  tap     slicer_soft.tap_table at trims 32: h1, its steps, V_P
  reach   slicer_char.trim_reach of P and of M (codes 0, 32, 63)
  trim    slicer_char.trim_table: both slicers' 64-code scans, LSB, DNL, reach
  repeat  slicer_char.repeat_test: threshold after forced 1s less after forced 0s (FC-3)
DRIVE_V skips the two cm_dip runs that find the drive (a drive found before at the same corner).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import characterise  # noqa: E402
import common  # noqa: E402
import slicer_char  # noqa: E402
import slicer_soft  # noqa: E402


def drive(c, cells, folder, pair_cm, ap, given=None):
    """(drive V, CTLE output resistance per side)."""
    vcm, rsrc = slicer_char.operating_point(c, cells, folder)
    d = given if given is not None else characterise.table_drive(c, cells, folder, vcm, rsrc, pair_cm, ap)["table_drive_v"]
    print(f"{c['name']} drive {d:.4f} V (front end {vcm:.4f} V), pair_cm {pair_cm}")
    return d, rsrc


def tap(c, cells, folder, d, rsrc):
    h1, vp, vm, _ = slicer_soft.tap_table(c, cells, folder, d, rsrc)
    steps = [h1[k + 1] - h1[k] for k in range(15)]
    print(f"{c['name']}.h1_mv = " + " ".join(f"{x:.2f}" for x in h1))
    print(f"{c['name']}.steps_mv = " + " ".join(f"{x:.2f}" for x in steps))
    print(f"{c['name']}.vp_mv = " + " ".join(f"{x:.2f}" for x in vp))
    print(f"{c['name']}.h1_15 = {h1[15]:.2f} step_max {max(steps):.2f} step_min {min(steps):.2f}")


def reach(c, cells, folder, d, rsrc):
    for sel, side in ((1, "P"), (0, "M")):
        r = slicer_char.trim_reach(c, cells, folder, d, rsrc, sel=sel)
        print(f"{c['name']}.{side}.reach " + " ".join(f"{k}={v:.3f}" for k, v in r.items()))


def trim(c, cells, folder, d, rsrc):
    for side, r in slicer_char.trim_table(c, cells, folder, d, rsrc).items():
        print(f"{c['name']}.{side}.trim_thr_mv = " + " ".join(f"{x:.2f}" for x in r["thr"]))
        for k in ("lsb", "dnl_max_lsb", "step_min", "step_max", "reach_lo", "reach_hi", "thr0"):
            print(f"{c['name']}.{side}.trim_{k} = {r[k]:.3f}")
        print(f"{c['name']}.{side}.trim_monotonic = {int(r['monotonic'])}")


def repeat(c, cells, folder, d, rsrc):
    print(f"{c['name']}.repeat_mv = {slicer_char.repeat_test(c, cells, folder, d, rsrc):.3f}")


def main():
    name, pair_cm, ap, what = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), sys.argv[4]
    given = float(sys.argv[5]) if len(sys.argv) > 5 else None
    try:
        c = common.corner(name)
        cells = common.cells_netlist()
        folder = common.ROOT / f"build/work/slicer_lanecm/{name}_{what}"
        t0 = characterise.cpu_now()
        d, rsrc = drive(c, cells, folder, pair_cm, ap, given)
        {"tap": tap, "reach": reach, "trim": trim, "repeat": repeat}[what](c, cells, folder, d, rsrc)
        print(f"{name}.cpu_s = {characterise.cpu_now() - t0:.0f}")
    except (common.BenchError, KeyError) as e:
        common.fail(str(e))


if __name__ == "__main__":
    main()
