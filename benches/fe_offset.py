"""The CTLE's output offset over mismatch seeds at any corner of benches/common.py, outside signoff.

Signoff runs the deck benches/ctle_offset.sp (row ctle_offset) at its own corners only. This
script runs the same deck at a corner of the project's own (the crossed corners), with the
project's header in its mismatch form (every part but the diodes takes its mismatch section, as
signoff does) and one seed a run, and prints the mean, sigma and mean -+ 3 sigma of
offset_at_slicer_mv over the seeds, and the CTLE's output CM of each seed.

  python3 benches/fe_offset.py CORNER [--seeds 12]

Exits 2 when a run fails or a figure is missing (never a zero in its place).
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

DECK = common.ROOT / "benches/ctle_offset.sp"
CELLS = [common.ROOT / "circuits/rx_term.spice", common.ROOT / "circuits/ctle.spice"]


def deck(c, seed):
    """ctle_offset.sp with the corner's mismatch header and the two cells after its title line."""
    title, body = DECK.read_text().split("\n", 1)
    return "\n".join([title, common.header(c, seed), common.cells_netlist(CELLS), body])


def one_seed(c, seed, folder):
    v = common.values(common.run_ngspice(deck(c, seed), folder, f"seed{seed}"))
    if "offset_at_slicer_mv" not in v or "ctle_cm_v" not in v:
        raise common.BenchError(f"seed {seed}: offset_at_slicer_mv or ctle_cm_v missing from the log")
    return v["offset_at_slicer_mv"], v["ctle_cm_v"]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("corner")
    ap.add_argument("--seeds", type=int, default=12)
    a = ap.parse_args()
    try:
        c = common.corner(a.corner)
        folder = common.ROOT / "build/work/fe_offset" / c["name"]
        runs = [one_seed(c, s, folder) for s in range(1, a.seeds + 1)]
    except (common.BenchError, OSError) as e:
        common.fail(str(e))
    off = np.array([r[0] for r in runs])
    cm = np.array([r[1] for r in runs])
    print(f"corner = {c['name']}  seeds = 1..{a.seeds}")
    print("offset_at_slicer_mv by seed = " + " ".join(f"{x:.2f}" for x in off))
    print(f"ctle_offset_mean_mv = {off.mean():.3f}")
    print(f"ctle_offset_sigma_mv = {off.std(ddof=1):.3f}")
    print(f"ctle_offset_lo_mv = {off.mean() - 3 * off.std(ddof=1):.3f}")
    print(f"ctle_offset_hi_mv = {off.mean() + 3 * off.std(ddof=1):.3f}")
    print(f"ctle_cm_v min = {cm.min():.4f} max = {cm.max():.4f}")


if __name__ == "__main__":
    main()
