"""Front-end development bench: rx_term + ctle at one corner, loaded as in the lane.

Prints the bias point (vcm, CM at sp/sn, the StrongARM input device's threshold and overdrive at
that CM, supply current and power), the CTLE's small-signal response (DC gain, gain at 1 GHz,
peak and its frequency; from inp-inn to sp-sn), the output noise, and the pulse response at
sp-sn fitted from a PRBS7 run through the 14 dB channel (cursor, h-1, h1, h2, h3 in mV, 800 mVppd
launch).

  python3 benches/fe_pulse.py CORNER [--chan FILE:SUBCKT] [--bits N]

Until the project's channel exists the channel is given with --chan (a stand-in of the same
ports: txp txn rxp rxn, with the TX-side 200 fF and the AC coupling inside).
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import stimulus  # noqa: E402
from rawfile import read_raw  # noqa: E402

CLOAD = "40f"   # per slicer-input node: 2 speculative pairs' gates + 20 fF wire (the architecture)
CWIN = "10f"    # rx_term to CTLE wire (as in the lane)


def fe_text(c, ctle_file=None, term_file=None, seed=None):
    root = common.ROOT / "circuits"
    return (common.header(c, seed) +
            Path(term_file or root / "rx_term.spice").read_text() +
            Path(ctle_file or root / "ctle.spice").read_text())


def fe_instances(zero="0"):
    return f"""Vdd vdd 0 {{vdd}}
Vddt vddt 0 {{vdd}}
Vzero zero 0 {zero}
xterm padp padn inp inn zero vddt 0 rx_term
cwip inp 0 {CWIN}
cwin inn 0 {CWIN}
xctle inp inn sp sn vdd 0 ctle
clp sp 0 {CLOAD}
cln sn 0 {CLOAD}
"""


def small_signal(c, folder, **kw):
    deck = fe_text(c, **kw) + fe_instances() + """
* AC drive at the pads through 50 ohm per side, coupled in so the pads keep their own bias
Vap ap 0 dc 0 ac 0.5
Van an 0 dc 0 ac -0.5
Rsp ap ap2 50
Rsn an an2 50
Ccp ap2 padp 1u
Ccn an2 padn 1u
* the StrongARM's input device (6u/0.13u, 4 fingers) at the CTLE's output CM: gate at (sp+sn)/2
* through an ideal follower (no load on sp/sn), source at vss (tail switch on), drain at vdd/2;
* CM less its threshold is the slicer pair's overdrive (the architecture, ctle row: >= 0.25 V)
Ecmg cmg 0 vol='(v(sp)+v(sn))/2'
Vdod dod 0 {vdd/2}
XMod dod cmg 0 0 sg13_lv_nmos w=6u l=0.13u ng=4
.control
op
let vcm = (v(inp)+v(inn))/2
let cmout = (v(sp)+v(sn))/2
let sa_vth = @n.xmod.nsg13_lv_nmos[vth]
let sa_overdrive = cmout - sa_vth
print sa_vth sa_overdrive
let idd = -i(vdd)
let pwr = idd*{vdd}
let pwr_ctle_mw = -i(vdd)*{vdd}*1000
let pwr_term_mw = -i(vddt)*{vdd}*1000
print vcm cmout idd pwr_ctle_mw pwr_term_mw
print @n.xctle.xm1.nsg13_lv_nmos[ids] @n.xctle.xm1.nsg13_lv_nmos[gm] @n.xctle.xm1.nsg13_lv_nmos[vth] @n.xctle.xm1.nsg13_lv_nmos[vgs] @n.xctle.xm1.nsg13_lv_nmos[vds] @n.xctle.xm3.nsg13_lv_nmos[vds] @n.xctle.xm3.nsg13_lv_nmos[vdss]
ac dec 40 1e6 2e10
let hin = v(inp)-v(inn)
let hc = (v(sp)-v(sn))/hin
let hp = (v(sp)-v(sn))
let gdb = vdb(hc)
meas ac gain_dc_db find gdb at=1e6
meas ac gain_1g_db find gdb at=1e9
meas ac gain_pk_db max gdb
wrdata ac.txt gdb
meas ac fe_1g_db find vdb(hp) at=1e9
meas ac term_in_1g_db find vdb(hin) at=1e9
noise v(sp,sn) vap dec 20 1e6 2e10
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print onoise_total
.endc
.end
"""
    log = common.run_ngspice(deck, folder, "ss_" + c["name"])
    v = common.values(log)
    ac = np.loadtxt(Path(folder) / "ac.txt")
    k = int(np.argmax(ac[:, 1]))
    log += f"\nf_pk_ghz = {ac[k, 0] / 1e9:.3f}\n"
    nz = np.loadtxt(Path(folder) / "noise.txt")
    n1g = float(np.interp(1e9, nz[:, 0], nz[:, 1]))
    g1g = 10 ** (float(np.interp(1e9, ac[:, 0], ac[:, 1])) / 20)
    # input-referred at inp-inn: the output density over the CTLE's gain (the source and termination
    # resistors' noise is in the output too, so this is the front end's, not the CTLE's alone)
    log += f"onz_1g_nv = {n1g * 1e9:.2f}\ninz_1g_nv = {n1g / g1g * 1e9:.2f}\n"
    return v, log


def prbs_run(c, folder, chan, nbits=254, **kw):
    chfile, chname = chan.split(":")
    bits = stimulus.prbs7(nbits)
    t0 = 1e-9
    tstop = t0 + nbits * stimulus.UI + 3e-9
    # The drivers start at the pattern's mean (0 V) so the AC coupling's operating point is its bias.
    src = "\n".join(line.replace("PWL(0.000000e+00 ", f"PWL(0 0 {t0 - stimulus.EDGE:.6e} ", 1)
                     for line in stimulus.driver_sources(bits, t0))
    deck = fe_text(c, **kw) + Path(chfile).read_text() + fe_instances() + f"""
{src}
Rdp drvp txp 50
Rdn drvn txn 50
xch txp txn padp padn {chname}
.options method=gear reltol=1e-4
.control
save v(sp) v(sn) v(inp) v(inn) v(padp) v(padn)
tran 5p {tstop:.4e} 0 5p
linearize v(sp) v(sn) v(inp) v(inn) v(padp) v(padn)
write prbs.raw v(sp) v(sn) v(inp) v(inn) v(padp) v(padn)
.endc
.end
"""
    common.run_ngspice(deck, folder, "prbs_" + c["name"])
    raw = read_raw(Path(folder) / "prbs.raw")
    return bits, t0, raw


def fit_at(bits, t, y, tsamp0, pre=1, post=12, skip=140):
    ui = stimulus.UI
    b = 2 * np.array(bits) - 1
    rows, ys = [], []
    for n in range(skip, len(bits) - pre):
        ts = tsamp0 + n * ui
        if ts > t[-1]:
            break
        rows.append([1.0] + [b[n - k] for k in range(-pre, post + 1)])
        ys.append(np.interp(ts, t, y))
    A = np.array(rows)
    coef, res, *_ = np.linalg.lstsq(A, np.array(ys), rcond=None)
    err = np.array(ys) - A @ coef
    return coef, float(np.sqrt(np.mean(err ** 2)))


def pulse(bits, t0, t, y):
    """Scan the sampling delay (t0 + d + n UI), keep the one with the largest cursor."""
    best = None
    for d in np.arange(0, 12e-9, 10e-12):
        coef, rms = fit_at(bits, t, y, t0 + d)
        if best is None or coef[2] > best[1][2]:
            best = (d, coef, rms)
    d0 = best[0]
    for d in np.arange(d0 - 10e-12, d0 + 10e-12, 1e-12):
        coef, rms = fit_at(bits, t, y, t0 + d)
        if coef[2] > best[1][2]:
            best = (d, coef, rms)
    return best


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("--chan", default=None)
    ap.add_argument("--bits", type=int, default=254)
    ap.add_argument("--ctle", default=None)
    ap.add_argument("--term", default=None)
    ap.add_argument("--no-ac", action="store_true")
    ap.add_argument("--cload", default=None, help="load per slicer-input node, e.g. 60f (default 40f)")
    a = ap.parse_args()
    c = common.corner(a.corner)
    folder = common.ROOT / "build/work/fe" / c["name"]
    if a.cload:
        global CLOAD
        CLOAD = a.cload
        folder = folder.parent / f"{c['name']}_cl{a.cload}"
    kw = dict(ctle_file=a.ctle, term_file=a.term)
    try:
        if not a.no_ac:
            v, log = small_signal(c, folder, **kw)
            for line in log.splitlines():
                if "=" in line and any(k in line for k in ("vcm", "cmout", "sa_vth", "sa_overdrive", "idd", "pwr_", "@n", "onoise_total", "gain", "f_pk_ghz", "onz_1g", "inz_1g", "fe_1g", "term_in")):
                    print(line.strip())
        if a.chan:
            bits, t0, raw = prbs_run(c, folder, a.chan, a.bits, **kw)
            t = raw["time"]
            for name, y in (("pads", raw["v(padp)"] - raw["v(padn)"]),
                            ("sp_sn", raw["v(sp)"] - raw["v(sn)"])):
                d, coef, rms = pulse(bits, t0, t, y)
                h = coef[1:] * 1e3
                print(f"{name}: delay_ns = {d*1e9:.3f} offset_mv = {coef[0]*1e3:.2f} fit_rms_mv = {rms*1e3:.2f}")
                print(f"{name}: h-1 = {h[0]:.1f} cursor = {h[1]:.1f} h1 = {h[2]:.1f} h2 = {h[3]:.1f} "
                      f"h3 = {h[4]:.1f} h4..h12 = " + " ".join(f"{x:.1f}" for x in h[5:]))
                (folder / f"pulse_{name}.json").write_text(json.dumps(
                    {"corner": c["name"], "delay_ns": d * 1e9, "h_mv": [float(x) for x in h], "first": -1}))
                isi = np.sum(np.abs(h)) - abs(h[1]) - abs(h[2])
                print(f"{name}: eye_after_dfe_mv = {2*(h[1]-isi):.1f} (2 x (cursor - sum |h| except cursor, h1))")
            cm = (raw["v(sp)"] + raw["v(sn)"]) / 2
            d, coef, rms = pulse(bits, t0, t, raw["v(sp)"] - raw["v(sn)"])
            ts = t0 + d + np.arange(140, len(bits)) * stimulus.UI
            ts = ts[ts < t[-1]]
            cms = np.interp(ts, t, cm)
            print(f"sp_sn: cm_at_samples_v = {cms.mean():.4f} (min {cms.min():.4f}, max {cms.max():.4f})")
            # the eye conditioned on the previous bit (the architecture, Eye definition), at the
            # fitted cursor's instant, over the bits after settling
            y = raw["v(sp)"] - raw["v(sn)"]
            n = np.arange(140, len(bits))
            n = n[t0 + d + n * stimulus.UI < t[-1]]
            ys = np.interp(t0 + d + n * stimulus.UI, t, y)
            cur = np.array(bits)[n]
            prev = np.array(bits)[n - 1]
            heights = [ys[(cur == 1) & (prev == p)].min() - ys[(cur == 0) & (prev == p)].max() for p in (0, 1)]
            print(f"sp_sn: cond_eye_height_mv = {min(heights) * 1e3:.1f} over {len(n)} bits "
                  f"(after a 0: {heights[0] * 1e3:.1f}, after a 1: {heights[1] * 1e3:.1f})")
            np.save(folder / "prbs_sp_sn.npy", np.vstack([t, raw["v(sp)"] - raw["v(sn)"], raw["v(sp)"] + raw["v(sn)"]]))
    except common.BenchError as e:
        common.fail(str(e))


if __name__ == "__main__":
    main()
