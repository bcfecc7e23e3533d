#!/usr/bin/env python3
"""Plot the lane's eye at sp/sn, conditioned on the previous bit, from a lane run's eye.npz, with the
thresholds that each condition's slicers decide against (the P slicers' after a 1, the M slicers'
after a 0, even and odd half; the architecture's Eye definition).

Usage: python3 benches/plot_eye.py [--run build/work/lane/tt] [--out docs/img/eye_tt.png] [--label TEXT]
The label names the run that made the data (it is printed in the title). Needs matplotlib.
"""
import argparse
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", default="build/work/lane/tt")
    ap.add_argument("--out", default=None)
    ap.add_argument("--label", default=None, help="the run that made the data, for the title")
    args = ap.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = np.load(ROOT / args.run / "eye.npz")
    corner = str(d["corner"])
    out = Path(args.out or ROOT / f"docs/img/eye_{corner}.png")
    span = d["span"] * 1e12
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for ax, cond in zip(axes, (0, 1)):
        sel = d["prev"] == cond
        for tr, b in zip(d["traces"][sel], d["bit"][sel]):
            ax.plot(span, tr * 1e3, color="tab:red" if b else "tab:blue", lw=0.4, alpha=0.5)
        ax.axvline(0, color="k", lw=0.6, ls=":")
        if "thr" in d.files:
            for half, style in ((0, "-"), (1, "--")):
                pick = sel & (d["half"] == half)
                if pick.any():
                    ax.axhline(float(d["thr"][pick][0]) * 1e3, color="k", lw=0.9, ls=style,
                               label=f"{'even' if half == 0 else 'odd'} {'P' if cond else 'M'} threshold")
            ax.legend(fontsize=6, loc="lower right")
        ax.set_title(f"previous bit {cond}")
        ax.set_xlabel("time from sampling instant (ps)")
    axes[0].set_ylabel("sp - sn (mV)")
    label = args.label or f"{args.run}"
    fig.suptitle(f"rx2g eye at the slicer inputs against the trained thresholds, {corner}: "
                 f"{float(d['height_mv']):.0f} mV, "
                 f"{float(d['width_ui']):.2f} UI, tap {int(d['tap'])}\n{label}", fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=90)
    print(out)


if __name__ == "__main__":
    main()
