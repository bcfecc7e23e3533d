#!/usr/bin/env python3
"""Plot the bench channels' loss: docs/img/channel_loss.png, from an ngspice ac sweep.

The fixture is the model bench's: driver EMF behind 50 ohm per side, the channel (its TX pins'
200 fF and AC coupling inside), an ideal 200 fF and 50 ohm per RX pin. Loss = -20 log10 |S21|,
S21 = 2 (v(rxp) - v(rxn)) / EMF. Run folder: build/work/plot_channel.

  python3 benches/plot_channel.py
"""
import sys
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import common  # noqa: E402
import model  # noqa: E402

OUT = common.ROOT / "docs/img/channel_loss.png"
COMMAND = "python3 benches/plot_channel.py"


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = common.ROOT / "build/work/plot_channel"
    lines = ["* channel loss sweep for the plot (no kit devices)", model.channel_text()]
    for tag, sub in (("a", "channel14"), ("b", "channel18")):
        lines += model.fixture(tag, sub, "dc 0 ac 0.5", "dc 0 ac 0.5 180")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "ac dec 50 10e6 10e9",
              "let la = mag(v(rxpa) - v(rxna))", "let lb = mag(v(rxpb) - v(rxnb))",
              "wrdata loss.txt la lb", "ac lin 1 1e9 1e9",
              "let ma = mag(v(rxpa) - v(rxna))", "let mb = mag(v(rxpb) - v(rxnb))",
              'echo "m14 = $&ma"', 'echo "m18 = $&mb"', ".endc", ".end"]
    try:
        log = common.run_ngspice("\n".join(lines) + "\n", folder, "loss")
    except common.BenchError as e:
        common.fail(str(e))
    v = common.values(log)
    d = np.loadtxt(folder / "loss.txt", skiprows=1)
    f, l14, l18 = d[:, 0], -20 * np.log10(2 * d[:, 1]), -20 * np.log10(2 * d[:, 2])
    m14, m18 = -20 * np.log10(2 * v["m14"]), -20 * np.log10(2 * v["m18"])

    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    ax.semilogx(f / 1e9, -l14, label="channel14 (90 cm)", color="tab:blue")
    ax.semilogx(f / 1e9, -l18, label="channel18 (115 cm)", color="tab:red")
    ax.plot([1, 1], [-m14, -m18], "ko", ms=4)
    ax.annotate(f"-{m14:.2f} dB at 1 GHz", (1, -m14), xytext=(8, 4), textcoords="offset points", fontsize=8)
    ax.annotate(f"-{m18:.2f} dB at 1 GHz", (1, -m18), xytext=(-110, -12), textcoords="offset points", fontsize=8)
    ax.axvline(1, color="0.6", lw=0.6, ls="--")
    ax.set_xlim(f[0] / 1e9, f[-1] / 1e9)
    ax.set_ylim(-60, 0)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21|, differential (dB)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="lower left")
    ax.set_title("Bench channels, 100 ohm diff., 200 fF per pin at each end", fontsize=9)
    fig.text(0.01, 0.01, f"ngspice ac sweep made by: {COMMAND}", fontsize=6.5, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT)
    print(f"channel14 loss at 1 GHz = {m14:.3f} dB; channel18 = {m18:.3f} dB; wrote {OUT}", file=sys.stderr)


if __name__ == "__main__":
    main()
