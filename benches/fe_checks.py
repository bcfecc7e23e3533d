"""Front-end development checks at one corner: rx_term's termination and pin capacitance (zero off
and on), the CTLE's DC transfer and compression at +-250 mV differential in, its compression at
1 GHz, and the zeroing residual at inp/inn with full PRBS7 at the pads through the 14 dB channel.

  python3 benches/fe_checks.py CORNER [--chan channel/channel.spice:channel14] [--bits N]
"""
import argparse
import sys
from pathlib import Path

import re

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import stimulus  # noqa: E402
from fe_pulse import fe_text, fe_instances  # noqa: E402
from rawfile import read_raw  # noqa: E402


def meas(log):
    """name = number lines, also those that ngspice's meas follows with 'at= ...'."""
    return {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", log, re.M)}


def termination(c, folder, zero):
    # Differential AC current into the pads; Z = V/I. Pin C from the imaginary part at 1 GHz.
    deck = fe_text(c) + fe_instances(zero="{vdd}" if zero else "0") + """
Iap 0 padp dc 0 ac 0.5
Ian 0 padn dc 0 ac -0.5
.control
ac dec 10 1e6 1e9
let zd = v(padp)-v(padn)
let rz = real(zd)
meas ac r_diff_ohm find rz at=1e6
let yd = 1/zd
let cdiff = imag(yd)/(2*pi*frequency)
meas ac c_diff_ff find cdiff at=1e9
let zc = v(padp)
.endc
.end
"""
    v = meas(common.run_ngspice(deck, folder, f"term_z{int(zero)}"))
    # the drive is 0.5 A differential, so zd = Z_diff / 2 and yd = 2 Y_diff; a pin's C is twice the
    # differential C (two pins in series), so C_pin = 2 C_diff = cdiff
    return 2 * v["r_diff_ohm"], v["c_diff_ff"] * 1e15


def output_resistance(c, folder):
    # Single-ended output resistance at sp (the slicer benches drive through it, DR-7), 1 MHz
    deck = fe_text(c) + fe_instances() + """
Iout 0 sp dc 0 ac 1
.control
ac dec 10 1e6 1e9
let zr = real(v(sp))
meas ac rout_ohm find zr at=1e6
.endc
.end
"""
    return meas(common.run_ngspice(deck, folder, "rout"))["rout_ohm"]


def dc_transfer(c, folder):
    deck = fe_text(c) + """Vdd vdd 0 {vdd}
xterm padp padn inp inn zero vdd 0 rx_term
Vzero zero 0 0
* the pads' own bias stays; a floating differential source rides on it through large resistors
xctle inp2 inn2 sp sn vdd 0 ctle
clp sp 0 40f
cln sn 0 40f
Ecm cm 0 vol='(v(inp)+v(inn))/2'
Vdp inp2 cm dc 0
Edn inn2 cm vol='-v(inp2,cm)'
.control
dc vdp -0.3 0.3 0.01
let vo = v(sp)-v(sn)
let vi = 2*v(inp2,cm)
wrdata dc.txt vi vo
.endc
.end
"""
    common.run_ngspice(deck, folder, "dc")
    d = np.loadtxt(Path(folder) / "dc.txt")
    vi, vo = d[:, 1], d[:, 3]
    k0 = np.argmin(np.abs(vi))
    g0 = (vo[k0 + 1] - vo[k0 - 1]) / (vi[k0 + 1] - vi[k0 - 1])
    out = {}
    for x in (0.25, -0.25):
        y = np.interp(x, vi, vo)
        out[x] = (y, y / (g0 * x))
    return g0, out


def sine_compression(c, folder, amp):
    deck = fe_text(c) + f"""Vdd vdd 0 {{vdd}}
xterm padp padn inp inn zero vdd 0 rx_term
Vzero zero 0 0
xctle inp2 inn2 sp sn vdd 0 ctle
clp sp 0 40f
cln sn 0 40f
Ecm cm 0 vol='(v(inp)+v(inn))/2'
Vdp inp2 cm sin(0 {amp/2} 1e9)
Edn inn2 cm vol='-v(inp2,cm)'
.control
tran 2p 10n 5n
let vo = v(sp)-v(sn)
meas tran vo_max max vo
meas tran vo_min min vo
.endc
.end
"""
    v = meas(common.run_ngspice(deck, folder, f"sine_{int(amp*1000)}"))
    return (v["vo_max"] - v["vo_min"]) / 2


def zero_residual(c, folder, chan, nbits):
    chfile, chname = chan.split(":")
    bits = stimulus.prbs7(nbits)
    t0 = 1e-9
    src = "\n".join(line.replace("PWL(0.000000e+00 ", f"PWL(0 0 {t0 - stimulus.EDGE:.6e} ", 1)
                    for line in stimulus.driver_sources(bits, t0))
    tstop = t0 + nbits * stimulus.UI + 2e-9
    deck = fe_text(c) + Path(chfile).read_text() + fe_instances(zero="{vdd}") + f"""
{src}
Rdp drvp txp 50
Rdn drvn txn 50
xch txp txn padp padn {chname}
.control
tran 5p {tstop:.4e} 0 5p
let vr = v(inp)-v(inn)
let vpad = v(padp)-v(padn)
meas tran res_max max vr from=10n
meas tran res_min min vr from=10n
meas tran pad_max max vpad from=10n
meas tran pad_min min vpad from=10n
.endc
.end
"""
    v = meas(common.run_ngspice(deck, folder, "zero"))
    return max(abs(v["res_max"]), abs(v["res_min"])) * 1e3, (v["pad_max"] - v["pad_min"]) * 1e3


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("--chan", default="channel/channel.spice:channel14")
    ap.add_argument("--bits", type=int, default=127)
    a = ap.parse_args()
    c = common.corner(a.corner)
    folder = common.ROOT / "build/work/fe_checks" / c["name"]
    try:
        for z in (False, True):
            r, cp = termination(c, folder, z)
            print(f"zero={int(z)}: term_r_diff_ohm = {r:.2f}  pin_c_ff = {cp:.1f}")
        print(f"rout_sp_ohm = {output_resistance(c, folder):.1f}")
        g0, out = dc_transfer(c, folder)
        print(f"dc_gain = {g0:.3f}")
        for x, (y, ratio) in out.items():
            print(f"dc_in_{x*1000:+.0f}mv: out_mv = {y*1000:.1f} out/linear = {ratio:.3f}")
        # amp is the differential peak at inp2-inn2
        g_small = sine_compression(c, folder, 0.02) / 0.02
        for amp in (0.08, 0.25):
            g = sine_compression(c, folder, amp) / amp
            print(f"gain_1g_small = {g_small:.3f} gain_1g_at_{amp*1000:.0f}mvpk_diff = {g:.3f} "
                  f"compression_1g_db = {20*np.log10(g/g_small):.2f}")
        res, pad = zero_residual(c, folder, a.chan, a.bits)
        print(f"zero_residual_mv = {res:.4g} (pads carry {pad:.0f} mVppd)")
    except common.BenchError as e:
        common.fail(str(e))


if __name__ == "__main__":
    main()
