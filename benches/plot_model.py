#!/usr/bin/env python3
"""Plot the training trace and the bathtub of the model at one corner (`make plots`).

Runs the model with the real logic (build/verilator/lane_tb/lane_tb) on a parameter file that the
characterisation wrote (a run folder of the model or lane bench), with +trace and +bathtub, and
draws two PNGs: the training trace (each slicer's trim code, the tap code, the training's margin
offset on every trim (the margined score's steps) and the checker's errors against word clocks, the
sequencer's states shaded) and the bathtub (log10 of the estimated error rate against the sampling
phase, 14 dB and 18 dB channels). The label names the run that made the parameter file; it goes
into both titles. Needs matplotlib. --outdir writes the PNGs elsewhere than docs/img (a trial).

  python3 benches/plot_model.py --params RUN/model.params --label "CI run of commit X, ss" --corner ss
"""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LANE_TB = ROOT / "build/verilator/lane_tb/lane_tb"
STATES = {1: "cal P", 2: "cal M", 3: "train", 4: "verify", 5: "run"}
FLOOR = -40.0          # log10 error rate drawn no lower than this


def run_model(params, folder):
    """The model with the logic, writing its trace and bathtub into folder."""
    if not LANE_TB.exists():
        sys.exit(f"error: {LANE_TB} is missing (make build)")
    folder.mkdir(parents=True, exist_ok=True)
    trace, tub = folder / "trace.txt", folder / "bathtub.txt"
    done = subprocess.run([str(LANE_TB), f"+params={params}", f"+trace={trace}", f"+bathtub={tub}"],
                          capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or not trace.exists() or not tub.exists():
        sys.exit(f"error: the model run failed (exit {done.returncode}): {done.stderr[-400:]}")
    return np.loadtxt(trace), np.loadtxt(tub)


def plot_trace(plt, tr, label, out):
    wc, state = tr[:, 0], tr[:, 1].astype(int)
    if tr.shape[1] < 9:
        sys.exit("error: the trace has no margin offset column (lane_tb older than the margined score)")
    fig, (ax, am, ae) = plt.subplots(3, 1, figsize=(7.5, 5.6), sharex=True, height_ratios=[3, 1.2, 1])
    for code, name in STATES.items():
        sel = wc[state == code]
        if len(sel):
            ax.axvspan(sel[0], sel[-1], color=f"C{code + 4}", alpha=0.12)
            ax.text((sel[0] + sel[-1]) / 2, 66, name, ha="center", fontsize=8)
    for k, name in enumerate(("trim ep", "trim em", "trim op", "trim om")):
        ax.step(wc, tr[:, 2 + k], where="post", lw=1, label=name)
    ax.step(wc, tr[:, 6] * 4, where="post", lw=1.5, color="k", label="tap code x 4")
    ax.set_ylim(-2, 72)
    ax.set_ylabel("code")
    ax.legend(fontsize=7, ncol=5, loc="lower right")
    ax.set_title(f"rx2g training on the model: {label}", fontsize=9)
    am.step(wc, tr[:, 8], where="post", lw=1, color="C2")
    am.axhline(0, color="k", lw=0.5)
    am.set_ylabel("trim offset\n(LSB)")
    ae.step(wc, tr[:, 7], where="post", lw=1, color="C3")
    ae.set_ylabel("errors / word")
    ae.set_xlabel("word clocks after reset release (8 ns each)")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def plot_bathtub(plt, tub, label, out):
    fig, ax = plt.subplots(figsize=(6.5, 3.8))
    ax.plot(tub[:, 0], np.maximum(tub[:, 1], FLOOR), label="14 dB channel")
    ax.plot(tub[:, 0], np.maximum(tub[:, 2], FLOOR), label="18 dB channel (stretch row)")
    ax.axhline(-12, color="k", lw=0.8, ls="--")
    ax.set_ylim(FLOOR - 1, 0.5)
    ax.set_xlabel("sampling phase from the eye centre (ps)")
    ax.set_ylabel(f"log10 error rate (floor {FLOOR:.0f})")
    ax.set_title(f"rx2g model bathtub: {label}", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--params", required=True, help="a model.params written by the characterisation")
    ap.add_argument("--label", required=True, help="the run that made the parameter file")
    ap.add_argument("--corner", default="ss")
    ap.add_argument("--outdir", default=str(ROOT / "docs/img"), help="where the PNGs go")
    args = ap.parse_args()
    outdir = Path(args.outdir)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tr, tub = run_model(Path(args.params).resolve(), ROOT / "build/plots" / args.corner)
    plot_trace(plt, tr, args.label, outdir / f"training_{args.corner}.png")
    plot_bathtub(plt, tub, args.label, outdir / f"bathtub_{args.corner}.png")
    print(f"wrote {outdir / f'training_{args.corner}.png'} and {outdir / f'bathtub_{args.corner}.png'}")


if __name__ == "__main__":
    main()
