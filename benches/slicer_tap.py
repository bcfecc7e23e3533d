#!/usr/bin/env python3
"""Slicer tap bench (the specification's tap rows): h1 at every tap code of the specpair at the
corner in force, both trims at 32, driven so that its sampling instants sit at the lane's common
mode (the architecture, Critical timing; LB-1): through the CTLE's output resistance, at the drive
that the characterisation's slicer tables take (benches/characterise.py lane_cm_drive: the short run
of the pair's timing deck, both pairs wired as in the lane, gives the CM both pairs' kickback leaves
at their instants and the aperture, and table_drive the one-pair drive that samples there), with the
lane's wire load (DR-7).
h1(c) = (V_P(c) - V_M(c))/2 (DR-6). Each threshold is read from two decisions that straddle it,
split by the slicer's regeneration law (benches/slicer_soft.py tap_table: codes 0 and 15 of each
slicer first, then the other 28 guessed between them; the design note "Characterisation: soft
readings of the slicer").

The CTLE's operating point (slicer_char.operating_point) is the netlist's ctle cell; where the
configuration has none (the drawn pair's own, signoff/specpair.toml), it is circuits/ctle.spice,
the schematic that the lane's configuration lists as its ctle cell, simulated at the same corner:
the same CTLE the lane simulates. The pair's runs use this bench's netlist either way.

Prints only the figure lines: tap_max_mv (h1 at code 15), tap_step_max_mv, tap_step_min_mv,
tap_zero_abs_mv (|h1(0)|), tap_offset_max_mv (largest |V_P + V_M|/2: how far the pair's midpoint
moves with the code), and the common mode (characterise.lane_cm_figures): ctle_cm_mv, lane_cm_mv,
drive_cm_mv, inst_cm_mv (the mean at the tap table's own read cycles' instants) and
inst_cm_vs_lane_mv. Progress goes to stderr. Exits non-zero if a simulation or a search fails, or
if the CM is not read.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import common  # noqa: E402
import slicer_char  # noqa: E402
import slicer_soft  # noqa: E402


def measure(c, cells, folder):
    """(h1, vp, vm, CM figures): the tap table at the lane's CM."""
    vcm, rsrc = slicer_char.operating_point(c, cells, folder)
    drive = characterise.lane_cm_drive(c, cells, folder, vcm, rsrc)
    h1, vp, vm, run = slicer_soft.tap_table(c, cells, folder, drive["drive_v"], rsrc,
                                            cm_delay=drive["aperture_ps"] * 1e-12)
    return h1, vp, vm, characterise.lane_cm_figures(vcm, drive, run["cm"])


def tap_figures(h1, vp, vm):
    steps = [h1[k + 1] - h1[k] for k in range(15)]
    return {"tap_max_mv": h1[15], "tap_step_max_mv": max(steps), "tap_step_min_mv": min(steps),
            "tap_zero_abs_mv": abs(h1[0]), "tap_offset_max_mv": max(abs(p + m) / 2 for p, m in zip(vp, vm))}


def main():
    try:
        c = common.corner()
        h1, vp, vm, cm = measure(c, common.cells_netlist(), common.workdir("slicer_tap"))
    except common.BenchError as e:
        common.fail(str(e))
    slicer_char.log("h1 (mV): " + " ".join(f"{x:.2f}" for x in h1))
    for k, v in {**tap_figures(h1, vp, vm), **cm}.items():
        print(f"{k} = {v:.3f}")


if __name__ == "__main__":
    main()
