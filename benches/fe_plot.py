"""Plot the front end's figures from fe_pulse runs: the CTLE's gain (inp-inn to sp-sn) and the pulse
response at sp-sn through the 14 dB channel (PRBS7 fit), at tt, ss, ff and ss_cold.

  python3 benches/fe_pulse.py CORNER --chan channel/channel.spice:channel14   (each corner first)
  python3 benches/fe_plot.py            -> docs/img/ctle_response.png
"""
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff", "ss_cold"]


def main():
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    for k, c in enumerate(CORNERS):
        folder = ROOT / "build/work/fe" / c
        if not (folder / "ac.txt").exists() or not (folder / "pulse_sp_sn.json").exists():
            sys.exit(f"error: run benches/fe_pulse.py {c} --chan ... first")
        ac = np.loadtxt(folder / "ac.txt")
        a1.semilogx(ac[:, 0] / 1e9, ac[:, 1], label=c)
        p = json.loads((folder / "pulse_sp_sn.json").read_text())
        h = np.array(p["h_mv"])
        n = np.arange(len(h)) + p["first"]
        a2.plot(n + 0.08 * (k - 1.5), h, "o-", ms=3, lw=0.8, label=c)
    a1.axvline(1.0, color="grey", lw=0.5)
    a1.set_xlim(0.01, 20)
    a1.set_xlabel("frequency (GHz)")
    a1.set_ylabel("CTLE gain inp-inn to sp-sn (dB)")
    a1.grid(True, which="both", lw=0.3)
    a1.legend(fontsize=8)
    a2.axhspan(40, 110, color="green", alpha=0.08, lw=0)
    a2.set_xlabel("cursor (UI), 0 = main")
    a2.set_ylabel("pulse response at sp-sn (mV)")
    a2.set_title("14 dB channel, 800 mVppd, PRBS7 fit; band: h1 40..110 mV", fontsize=8)
    a2.grid(True, lw=0.3)
    a2.legend(fontsize=8)
    fig.tight_layout()
    out = ROOT / "docs/img/ctle_response.png"
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
