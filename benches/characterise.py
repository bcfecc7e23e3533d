#!/usr/bin/env python3
"""Characterisation of the lane's blocks at one corner: the model's parameter file.

The model and lane benches call characterise() at their corner; by hand:
    python3 benches/characterise.py --corner tt [--out FILE]

Every key of the parameter file (the project's contracts page, "The model's parameter file") comes
from a short ngspice run of the transistor blocks at this corner, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST where signoff runs us (benches/common.py otherwise), and each key is written
under a comment line naming the run that gave it. The runs:
  fe_ac     rx_term and the CTLE loaded as in the lane (wire C and both pairs' measured pin C):
            operating point, ac from inp-inn to sp-sn (gain, zero, poles fitted), .noise at
            sp-sn, and a DC sweep of a copy of the CTLE for its compression (vlin) and offset
  fe_sym    one transient of two front ends: a single symbol through channel14 and through
            channel18 (chan14_pulse, chan18_pulse at inp-inn), over the tables' span
  fe_tran   PRBS7 through channel14 (fe_pulse at sp-sn by the least-squares fit of the lane bench, vcm)
  zero      PRBS7 at the pads with zero = 1 (zero_residual), sp/sn loaded by the wire and both pairs
            at the architecture's pin C budget: it needs no slicer, so it runs first (or the model
            bench's run, made before this characterisation, is taken)
  clockonly the whole lane deck with the data line idle: ck and ckb at the pairs' pins (ck_delay,
            ckb_delay)
  slicer    the pair's timing from benches/slicer_timing.py timing() (aperture, loop time at
            10/20/40 mV for the resolve law, pin C, the retime flop's setup and hold); the trim's
            thr0 and per-bit weights (code 0 and each single-bit code) and the tap tables from one
            run of benches/slicer_soft.py, the noise from another (slicer_tables below); the
            kickback from benches/slicer_char.py kickback at the timing run's aperture
A key whose run is not available is left out and named on a "# MISSING" line: the model then
stops (a missing key is an error of the model), so no default stands in for a measurement.
"""
import argparse
import math
import re
import resource
import sys
from pathlib import Path

sys.dont_write_bytecode = True  # the run folder is the only place the benches write
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import common  # noqa: E402
import lane  # noqa: E402
import rawfile  # noqa: E402
import stimulus  # noqa: E402

UI = stimulus.UI
DT = 10e-12            # sample step of every response table: UI/50
PHASES = int(round(UI / DT))
PULSE_SPAN = 30e-9     # table length from the launch: the channel's ~6.5 ns delay and 45 UI of tail
FE_BITS = 200          # PRBS7 bits of the fe_pulse fit
FE_TAPS = 46           # fe_pulse fitted over 46 UI from the launch (delay and tail)
T_LAUNCH = 2e-9        # first bit (and the single symbol) leaves the driver here
C_WIRE_IN = 10e-15     # rx_term to CTLE wire per side (rx_lane's cw_inp, cw_inn)
C_WIRE_SP = 20e-15     # CTLE to both pairs per side (rx_lane's cw_sp, cw_sn)
R_LOGIC = "2k"         # output resistance of a small stdcell driving the zero net
ZERO_BITS = 127        # one whole PRBS7 period at the pads
C_PIN_ZERO = 20e-15    # the zero run's load a pair pin: the architecture's pin C budget of a pair (Budgets),
                       # so that the run needs no slicer (0 / 20 / 40 fF gave 0.6264 / 0.6282 / 0.6319 uV, tt)
CLOCK_ONLY_T = 3e-9    # clock-only run of the lane deck (the delays read at 1..4 ns scatter by 0.3 ps about the
                       # same value: the clock path is settled after its first period, tt and ss)
FIT_F_MAX = 3e9        # CTLE fitted up to 3 GHz: the 14 dB channel leaves little above (wider bands
                       # cost accuracy below 2 GHz: 0.7 % there fitted to 3 GHz, 4.7 % fitted to 8 GHz, tt)
# the contract's keys, in the order the file gives them
KEYS = ["corner", "vdd", "temp", "ui", "dt", "chan14_pulse", "chan18_pulse", "fe_pulse", "zero_residual",
        "ctle_gain", "ctle_fz", "ctle_fp1", "ctle_fp2", "ctle_vlin", "ctle_offset", "ctle_noise", "vcm",
        "kick_diff", "kick_cm", "slicer_P_thr0", "slicer_M_thr0", "slicer_P_trim_w", "slicer_M_trim_w",
        "slicer_P_tap", "slicer_M_tap", "slicer_noise", "slicer_aperture", "slicer_tres20", "slicer_tau",
        "ck_delay", "ckb_delay"]


def say(msg):
    print(msg, file=sys.stderr, flush=True)


def cpu_now():
    """CPU seconds of this process and its finished children (ngspice runs) so far."""
    me = resource.getrusage(resource.RUSAGE_SELF)
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + ch.ru_utime + ch.ru_stime


class Params:
    """The parameter file being built: key -> (values, the run that gave them)."""

    def __init__(self):
        self.items, self.missing = {}, {}

    def put(self, key, values, source):
        if key not in KEYS:
            raise common.BenchError(f"characterisation: '{key}' is not a key of the parameter file")
        values = values if isinstance(values, (list, tuple, np.ndarray)) else [values]
        for v in values:
            if not isinstance(v, str) and not math.isfinite(float(v)):
                raise common.BenchError(f"characterisation: {key} is not finite ({source})")
        self.items[key] = (list(values), source)
        self.missing.pop(key, None)

    def miss(self, key, why):
        if key not in self.items:
            self.missing[key] = why

    def text(self):
        lines = ["# rx2g model parameters, written by benches/characterise.py (generated: do not edit).",
                 "# Format: the project's contracts page, \"The model's parameter file\"; SI units.",
                 "# Each key follows a line naming the run that gave it."]
        for key in KEYS:
            if key in self.items:
                values, source = self.items[key]
                lines.append(f"# {key}: {source}")
                lines.append(key + " " + " ".join(v if isinstance(v, str) else f"{float(v):.6g}" for v in values))
            else:
                why = self.missing.get(key, "no run gave it")
                lines.append(f"# MISSING {key}: {why}")
        return "\n".join(lines) + "\n"

    def write(self, path):
        Path(path).write_text(self.text())


# ----------------------------------------------------------------------------------------------
# front end: ac, noise, compression, offset
# ----------------------------------------------------------------------------------------------

def fe_load_lines(tag, c_pin, inputs=True):
    """The lane's loads on one front end's nets: wire C on inp/inn (inputs), wire and both pairs' pins on
    sp/sn."""
    c_sp = C_WIRE_SP + 2 * c_pin
    wires = [f"cwip{tag} inp{tag} 0 {C_WIRE_IN:.4g}    $ rx_term to CTLE wire",
             f"cwin{tag} inn{tag} 0 {C_WIRE_IN:.4g}"] if inputs else []
    return wires + [f"clsp{tag} sp{tag} 0 {c_sp:.4g}    $ wire to both pairs and both pairs' pins",
                    f"clsn{tag} sn{tag} 0 {c_sp:.4g}"]


def fe_ac_deck(c, cells, c_pin):
    lines = [f"* characterisation: rx_term and CTLE at {c['name']}: ac, noise, compression, offset",
             common.header(c), cells,
             "Vdd vdd 0 {vdd}", "Vzero zero 0 0",
             "Vap ap 0 dc 0 ac 0.5    $ the line: 50 ohm per side, coupled in so the pads keep their bias",
             "Van an 0 dc 0 ac -0.5", "Rsp ap ap2 50", "Rsn an an2 50", "Ccp ap2 padp 100n", "Ccn an2 padn 100n",
             "xterm padp padn inp inn zero vdd 0 rx_term", "xctle inp inn sp sn vdd 0 ctle"]
    lines += fe_load_lines("", c_pin)
    lines += ["* a copy of the CTLE driven at the termination's common mode, for the DC sweep",
              "Ecm cm 0 vol='0.5*(v(inp)+v(inn))'", "Vdif dif 0 0",
              "Eip inp2 0 vol='v(cm)+0.5*v(dif)'", "Ein inn2 0 vol='v(cm)-0.5*v(dif)'",
              "xctle2 inp2 inn2 sp2 sn2 vdd 0 ctle",
              "* a third copy, inputs at rest, a test current into sp3: the output resistance per side",
              "xctle3 inp2 inn2 sp3 sn3 vdd 0 ctle", "Iout 0 sp3 dc 0 ac 1"]
    # the third copy shares the second's inputs: its own input wires would be nodes on capacitors alone,
    # which left the operating point singular (a transient-op fallback with the termination's vcm at 37 mV)
    lines += fe_load_lines("2", c_pin) + fe_load_lines("3", c_pin, inputs=False)
    lines += [".control", "set wr_singlescale", "op",
              "let off = v(sp2) - v(sn2)", "let vcmop = 0.5*(v(sp) + v(sn))",
              'echo "ctle_offset_v = $&off"', 'echo "vcm_op = $&vcmop"',
              "ac dec 40 1e6 4e10",
              "let h = (v(sp) - v(sn)) / (v(inp) - v(inn))", "let hr = real(h)", "let hi = imag(h)",
              "wrdata fe_ac.txt hr hi",
              "let rout = mag(v(sp3)[0])", 'echo "rout_ohm = $&rout"',
              "noise v(sp,sn) vap dec 20 1e6 2e10", "setplot noise2", "print onoise_total",
              "dc vdif -0.5 0.5 0.005", "let vo = v(sp2) - v(sn2)", "wrdata fe_dc.txt vo",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_ctle(f, h):
    """H(s) = gain (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) fitted to the measured h by Sanathanan-Koerner
    iterations (linear least squares weighted by the last denominator), over 1 MHz..FIT_F_MAX, where
    the signal through the channel lies. Returns gain, fz, fp1, fp2 (Hz) and the largest error over
    the band against max |h|."""
    band = (f >= 1e6) & (f <= FIT_F_MAX)
    s = 2j * np.pi * f[band]
    y = h[band]
    w = np.ones(len(s))
    for _ in range(20):
        # b0 + b1 s - y (a1 s + a2 s^2) = y, weighted
        A = np.stack([np.ones_like(s), s, -y * s, -y * s * s], axis=1) * w[:, None]
        rhs = y * w
        Ar = np.vstack([A.real, A.imag])
        br = np.concatenate([rhs.real, rhs.imag])
        scale = np.abs(Ar).max(axis=0)
        sol = np.linalg.lstsq(Ar / scale, br, rcond=None)[0] / scale
        b0, b1, a1, a2 = sol
        w = 1 / np.abs(1 + a1 * s + a2 * s * s)
    poles = np.roots([a2, a1, 1.0])
    if np.any(np.abs(poles.imag) > 1e-6 * np.abs(poles.real)) or np.any(poles.real >= 0) or b1 == 0:
        raise common.BenchError(f"CTLE fit: no two real stable poles ({poles}) or no zero")
    wp = np.sort(-poles.real)
    wz = b0 / b1
    if wz <= 0:
        raise common.BenchError(f"CTLE fit: the zero is not in the left half plane (b0 {b0:g}, b1 {b1:g})")
    fit = b0 * (1 + s / wz) / ((1 + s / wp[0]) * (1 + s / wp[1]))
    err = np.abs(fit - y).max() / np.abs(y).max()
    return b0, wz / (2 * np.pi), wp[0] / (2 * np.pi), wp[1] / (2 * np.pi), err


def fit_vlin(x, y):
    """vlin for vout = vlin tanh(g0 x / vlin) with g0 the slope at 0; returns vlin, g0, rms error."""
    y = y - np.interp(0.0, x, y)
    i0 = int(np.argmin(np.abs(x)))
    g0 = (y[i0 + 1] - y[i0 - 1]) / (x[i0 + 1] - x[i0 - 1])
    lin = g0 * x

    def rms(v):
        return float(np.sqrt(np.mean((v * np.tanh(lin / v) - y) ** 2)))
    grid = np.geomspace(0.02, 5.0, 400)
    best = grid[int(np.argmin([rms(v) for v in grid]))]
    fine = np.linspace(best * 0.97, best * 1.03, 121)
    best = fine[int(np.argmin([rms(v) for v in fine]))]
    return float(best), float(g0), rms(best)


def frontend_ac(c, cells, folder, c_pin, params, pin_src):
    log = common.run_ngspice(fe_ac_deck(c, cells, c_pin), folder, "fe_ac")
    v = common.values(log)
    for key in ("ctle_offset_v", "vcm_op", "onoise_total", "rout_ohm"):
        if key not in v:
            raise common.BenchError(f"fe_ac run gave no {key}; see {folder / 'fe_ac.log'}")
    try:
        a = np.loadtxt(folder / "fe_ac.txt", skiprows=1)
        d = np.loadtxt(folder / "fe_dc.txt", skiprows=1)
    except (OSError, ValueError) as e:
        raise common.BenchError(f"fe_ac run wrote no usable data ({e})")
    gain, fz, fp1, fp2, err = fit_ctle(a[:, 0], a[:, 1] + 1j * a[:, 2])
    src = f"fe_ac ac run at {c['name']} (dec 40, 1 MHz..40 GHz), inp-inn to sp-sn, sp/sn loaded by {pin_src}"
    params.put("ctle_gain", gain, src + f"; fitted over 1 MHz..{FIT_F_MAX / 1e9:g} GHz, largest error "
               f"{err * 100:.1f} % of max |H| there")
    params.put("ctle_fz", fz, "the same fit")
    params.put("ctle_fp1", fp1, "the same fit")
    params.put("ctle_fp2", fp2, "the same fit")
    vlin, g0, rms = fit_vlin(d[:, 0], d[:, 1])
    params.put("ctle_vlin", vlin, f"fe_ac DC sweep of a CTLE copy at {c['name']}, inp-inn -0.5..0.5 V: "
               f"vlin tanh(g0 x / vlin) fitted, g0 {g0:.3f}, rms error {rms * 1e3:.2f} mV")
    params.put("ctle_offset", v["ctle_offset_v"], f"fe_ac operating point at {c['name']}: sp-sn of the CTLE copy "
               "at zero differential input (schematic corner: no mismatch, so the systematic offset only)")
    params.put("ctle_noise", v["onoise_total"], f"fe_ac .noise at {c['name']}: sp-sn integrated over 1 MHz..20 GHz, "
               "rx_term, CTLE and the line's 50 ohm per side")
    say(f"[char {c['name']}]   CTLE: gain {gain:.3f}, zero {fz / 1e6:.0f} MHz, poles {fp1 / 1e9:.2f} / "
        f"{fp2 / 1e9:.2f} GHz (fit error {err * 100:.1f} %), vlin {vlin * 1e3:.0f} mV, "
        f"noise {v['onoise_total'] * 1e3:.2f} mV rms, offset {v['ctle_offset_v'] * 1e6:.1f} uV")
    say(f"[char {c['name']}]   CTLE output resistance {v['rout_ohm']:.0f} ohm a side (1 MHz)")
    return {"ctle_fit_error_pct": err * 100, "vcm_op": v["vcm_op"], "ctle_fit": (gain, fz, fp1, fp2),
            "rout_ohm": v["rout_ohm"]}


def ctle_pulse_check(p14, fe, fit):
    """Peak error (% of fe_pulse's peak) of chan14_pulse through the fitted linear CTLE against the
    fitted fe_pulse: how well the model's chain (channel, CTLE fit) stands for the transistor CTLE."""
    gain, fz, fp1, fp2 = fit
    n = 1 << int(np.ceil(np.log2(4 * len(p14))))
    f = np.fft.rfftfreq(n, DT)
    s = 2j * np.pi * f
    hs = gain * (1 + s / (2 * np.pi * fz)) / ((1 + s / (2 * np.pi * fp1)) * (1 + s / (2 * np.pi * fp2)))
    y = np.fft.irfft(np.fft.rfft(p14, n) * hs, n)[:len(fe)]
    return float(np.abs(y - fe).max() / fe.max() * 100)


# ----------------------------------------------------------------------------------------------
# front end: pulses through the channels, fe_pulse by least squares, vcm
# ----------------------------------------------------------------------------------------------

def symbol_sources(tag, t0):
    """Driver EMF of one symbol s = +1 (0.8 V differential for one UI from t0, 0 elsewhere, 40 ps edges),
    behind 50 ohm per side, as the contract's pulse definition takes it."""
    half = stimulus.EMF_PP / 4
    e = stimulus.EDGE / 2
    pts = [(0.0, 0.0), (t0 - e, 0.0), (t0 + e, half), (t0 + UI - e, half), (t0 + UI + e, 0.0)]
    p = " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)
    n = " ".join(f"{t:.6e} {-v:.6g}" for t, v in pts)
    return [f"Vdp{tag} dp{tag} 0 PWL({p})", f"Vdn{tag} dn{tag} 0 PWL({n})",
            f"Rdp{tag} dp{tag} txp{tag} 50", f"Rdn{tag} dn{tag} txn{tag} 50"]


def front_end_lines(tag, chan_sub, c_pin, zero="zero0"):
    lines = [f"Xch{tag} txp{tag} txn{tag} padp{tag} padn{tag} {chan_sub}",
             f"xterm{tag} padp{tag} padn{tag} inp{tag} inn{tag} {zero} vdd 0 rx_term",
             f"xctle{tag} inp{tag} inn{tag} sp{tag} sn{tag} vdd 0 ctle"]
    return lines + fe_load_lines(tag, c_pin)


def fe_tran_deck(c, cells, c_pin, bits, tstop, part):
    """part "sym": single symbols through channel14 (a) and channel18 (b), run for their table's span;
    part "tran": PRBS7 through channel14 (c), run for its bits. Two runs: the symbols' front ends no longer
    ride along the PRBS run's whole length (the pulses' stage 35 -> 17 CPU s, tt)."""
    chan = lane.channel_text("channel14")
    if "channel18" not in lane.subcircuits(chan):
        raise common.BenchError(f"channel fixture {lane.CHANNEL_FILE} has no subcircuit channel18")
    what = {"sym": "single symbols through channel14 and channel18", "tran": "PRBS7 through channel14"}[part]
    lines = [f"* characterisation: {what}, {c['name']}", common.header(c), cells, chan,
             "Vdd vdd 0 {vdd}", "Vzero0 zero0 0 0"]
    if part == "sym":
        lines += symbol_sources("a", T_LAUNCH) + front_end_lines("a", "channel14", c_pin)
        lines += symbol_sources("b", T_LAUNCH) + front_end_lines("b", "channel18", c_pin)
        saves = ["v(inpa)", "v(inna)", "v(inpb)", "v(innb)"]
    else:
        half = stimulus.EMF_PP / 4
        pp = stimulus.pwl_points(bits, T_LAUNCH, high=half, low=-half)
        lines += [f"Vdpc dpc 0 PWL({stimulus.pwl_text(pp)})",
                  f"Vdnc dnc 0 PWL({stimulus.pwl_text([(t, -v) for t, v in pp])})",
                  "Rdpc dpc txpc 50", "Rdnc dnc txnc 50"]
        lines += front_end_lines("c", "channel14", c_pin)
        saves = ["v(spc)", "v(snc)"]
    lines += [".save " + " ".join(saves),
              ".options method=gear reltol=1e-3 rshunt=1e12",
              ".control", "set filetype=binary", f"tran 5p {tstop:.4e} 0 {DT:.3e}",
              f"write fe_{part}.raw " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table(t, v, t0):
    """v sampled every DT from t0 over PULSE_SPAN, less its value just before t0."""
    grid = t0 + np.arange(int(round(PULSE_SPAN / DT))) * DT
    base = float(np.interp(t0 - stimulus.EDGE, t, v))
    return np.interp(grid, t, v) - base


def frontend_tran(c, cells, folder, c_pin, params, pin_src):
    bits = stimulus.prbs7(FE_BITS)
    tsym = T_LAUNCH + PULSE_SPAN + 0.1e-9
    common.run_ngspice(fe_tran_deck(c, cells, c_pin, bits, tsym, "sym"), folder, "fe_sym")
    raw = rawfile.read_raw(folder / "fe_sym.raw")
    t = raw["time"]
    if t[-1] < tsym * 0.999:
        raise common.BenchError(f"fe_sym stopped at {t[-1]:.3e} s of {tsym:.3e}")
    p14 = table(t, raw["v(inpa)"] - raw["v(inna)"], T_LAUNCH)
    p18 = table(t, raw["v(inpb)"] - raw["v(innb)"], T_LAUNCH)
    tstop = T_LAUNCH + FE_BITS * UI
    common.run_ngspice(fe_tran_deck(c, cells, c_pin, bits, tstop, "tran"), folder, "fe_tran")
    raw = rawfile.read_raw(folder / "fe_tran.raw")
    t = raw["time"]
    if t[-1] < tstop * 0.999:
        raise common.BenchError(f"fe_tran stopped at {t[-1]:.3e} s of {tstop:.3e}")
    src = (f"fe_sym at {c['name']}: one symbol (0.8 V differential EMF, one UI, 40 ps edges) through "
           "{ch}, rx_term (zero = 0) with the CTLE as its load; inp-inn from the launch, every dt")
    params.put("chan14_pulse", [len(p14)] + list(p14), src.format(ch="channel14"))
    params.put("chan18_pulse", [len(p18)] + list(p18), src.format(ch="channel18"))
    # fe_pulse: the lane bench's least-squares fit at every dt of the UI, from the launch
    vd = raw["v(spc)"] - raw["v(snc)"]
    taus, H, js, off = lane.fit_pulse(t, vd, bits, T_LAUNCH, FE_TAPS, FE_BITS, pre=0, post=FE_TAPS, phases=PHASES)
    fe = H.T.reshape(-1)                               # j-major: p(j UI + tau_i)
    resid = []
    s = 2 * np.asarray(bits, float) - 1
    ks = np.arange(FE_TAPS, FE_BITS)
    for i in range(0, PHASES, 5):
        y = np.interp(T_LAUNCH + ks * UI + taus[i], t, vd)
        yf = np.stack([s[ks - j] for j in js], axis=1) @ H[i] + off[i]
        resid.append(np.abs(y - yf).max())
    params.put("fe_pulse", [len(fe)] + list(fe),
               f"fe_tran at {c['name']}: PRBS7 ({FE_BITS} bits) through channel14, rx_term and the CTLE, sp-sn "
               f"loaded by {pin_src}; least-squares pulse over {FE_TAPS} UI at every dt (the lane bench's "
               f"fit_pulse), largest residual {max(resid) * 1e3:.2f} mV")
    cm = 0.5 * (raw["v(spc)"] + raw["v(snc)"])
    keep = t > T_LAUNCH + 20 * UI
    vcm = float(np.mean(cm[keep]))
    params.put("vcm", vcm, f"fe_tran at {c['name']}: sp/sn common mode under PRBS7 (front end alone, so the same "
               f"at every instant: {np.ptp(cm[keep]) * 1e3:.1f} mV peak to peak); the pairs' kick is kick_cm")
    i = int(np.argmax(fe))
    say(f"[char {c['name']}]   pulses: chan14 peak {p14.max() * 1e3:.1f} mV, chan18 {p18.max() * 1e3:.1f} mV "
        f"at inp-inn; fe_pulse peak {fe.max() * 1e3:.1f} mV at {i * DT * 1e12:.0f} ps, h1 there "
        f"{fe[i + PHASES] * 1e3:.1f} mV; vcm {vcm:.3f} V")
    return {"fe_fit_residual_mv": max(resid) * 1e3, "vcm": vcm, "fe_pulse": fe}


# ----------------------------------------------------------------------------------------------
# zeroing residual
# ----------------------------------------------------------------------------------------------

def zero_deck(c, cells, c_pin):
    bits = stimulus.prbs7(ZERO_BITS)
    t0 = 1e-9
    t_stop = t0 + ZERO_BITS * UI + 8e-9   # the channel's delay and tail
    lines = ["* characterisation: zeroing residual at the CTLE input with PRBS7 at the pads",
             common.header(c), cells, lane.channel_text("channel14"),
             f"Vdd vdd 0 {c['vdd']}", f"Vzero zdrv 0 {c['vdd']}    $ zero = 1 throughout",
             f"Rzero zdrv zero {R_LOGIC}    $ the logic's output resistance: the zero net is not an ideal ground"]
    lines += stimulus.driver_sources(bits, t0)
    lines += ["Rsp drvp txp 50    $ driver's source resistance", "Rsn drvn txn 50",
              "Xch txp txn padp padn channel14",
              "Xterm padp padn inp inn zero vdd 0 rx_term",
              f"Cwp inp 0 {C_WIRE_IN:.4g}    $ rx_term to CTLE wire", f"Cwn inn 0 {C_WIRE_IN:.4g}",
              "Xctle inp inn sp sn vdd 0 ctle",
              f"Csp sp 0 {C_WIRE_SP + 2 * c_pin:.4g}    $ wire and both pairs' pins",
              f"Csn sn 0 {C_WIRE_SP + 2 * c_pin:.4g}",
              ".control", f"tran 5p {t_stop:g} 0 5p",
              "let res = abs(v(inp) - v(inn))", "let pad = abs(v(padp) - v(padn))",
              "meas tran resmax max res", "meas tran padmax max pad",
              'echo "residual_v = $&resmax"', 'echo "pad_v = $&padmax"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def zero_residual(c, cells, folder, c_pin, params):
    v = common.values(common.run_ngspice(zero_deck(c, cells, c_pin), folder, "zero"))
    if "residual_v" not in v or "pad_v" not in v:
        raise common.BenchError("zeroing run gave no residual")
    if v["pad_v"] < 0.05:
        raise common.BenchError(f"zeroing run: only {v['pad_v'] * 1e3:.1f} mV at the pads, the PRBS did not arrive")
    params.put("zero_residual", abs(v["residual_v"]),
               f"zero run at {c['name']}: peak |inp-inn| with zero = 1 (driven through {R_LOGIC}) while "
               f"channel14 puts PRBS7 on the pads ({v['pad_v'] * 1e3:.0f} mV peak differential); sp/sn loaded by "
               f"the wire and both pairs' pin C at {c_pin * 1e15:.0f} fF each")
    say(f"[char {c['name']}]   zero residual {abs(v['residual_v']) * 1e3:.3f} mV with {v['pad_v'] * 1e3:.0f} mV at the pads")
    return {"zero_residual_mv": abs(v["residual_v"]) * 1e3}


# ----------------------------------------------------------------------------------------------
# clock-only run of the lane deck: ck and ckb at the pairs' pins
# ----------------------------------------------------------------------------------------------

def clock_only(c, cells, folder, params, tap=0, trims=None):
    trims = trims or {bus: 32 for bus in ("tep", "tem", "top", "tom")}
    vdd = c["vdd"]
    common.run_ngspice(lane.lane_deck(c, cells, [0] * 8, 0.0, tap, trims, CLOCK_ONLY_T, "clockonly"),
                       folder, "clockonly")
    ck = rawfile.read_raw(folder / "clockonly.raw")
    tc = ck["time"]
    cki_r = rawfile.crossings(tc, ck["v(cki)"], vdd / 2, True)
    ck_r = rawfile.crossings(tc, ck["v(xlane.ck)"], vdd / 2, True)
    ckb_r = rawfile.crossings(tc, ck["v(xlane.ckb)"], vdd / 2, True)
    if len(cki_r) < 3 or len(ck_r) < 3 or len(ckb_r) < 3:
        raise common.BenchError("the clock-only run shows no clock at the slicer pins")
    ref = cki_r[-2]                                          # past the first whole period
    d_e = ck_r[ck_r > ref][0] - ref                          # cki rise to ck rise at the pins
    d_o = ckb_r[ckb_r > ref][0] - ref - UI                   # ckbi rise (cki + UI) to ckb rise
    src = (f"clockonly run at {c['name']}: the whole lane deck, data idle, {CLOCK_ONLY_T * 1e9:.0f} ns; "
           "{what} at vdd/2, at the pairs' pins (last whole period)")
    params.put("ck_delay", d_e, src.format(what="cki rise to ck rise"))
    params.put("ckb_delay", d_o, src.format(what="ckbi rise to ckb rise"))
    say(f"[char {c['name']}]   clock buffer delay at the pins: ck {d_e * 1e12:.1f} ps, ckb {d_o * 1e12:.1f} ps")
    return {"ck_delay": d_e, "ckb_delay": d_o}


# ----------------------------------------------------------------------------------------------
# the slicer pair: tables from benches/slicer_char.py, timing from benches/slicer_timing.py
# ----------------------------------------------------------------------------------------------

SLICER_KEYS = ["kick_diff", "kick_cm", "slicer_P_thr0", "slicer_M_thr0", "slicer_P_trim_w", "slicer_M_trim_w",
               "slicer_P_tap", "slicer_M_tap", "slicer_noise"]
TIMING_KEYS = ["slicer_aperture", "slicer_tres20", "slicer_tau"]


def _function(module_name, names):
    """The first of names that module_name defines, or None (with the reason)."""
    try:
        module = __import__(module_name)
    except ImportError as e:
        return None, f"benches/{module_name}.py cannot be imported ({e})"
    for n in names:
        f = getattr(module, n, None)
        if callable(f):
            return f, f"benches/{module_name}.py {n}()"
    return None, f"benches/{module_name}.py has no {' or '.join(names)}()"


def slicer_timing(c, cells, folder, params, vcm, rsrc):
    """Timing of the pair from benches/slicer_timing.py timing() (ps, fF there): aperture, the resolve
    law fitted to the loop time at 10, 20 and 40 mV of overdrive, one pair's pin C, the retime
    flop's own setup and hold, and the loop and retime figures the lane prints beside its own."""
    f, how = _function("slicer_timing", ["timing"])
    if f is None:
        for k in TIMING_KEYS:
            params.miss(k, how)
        return {}
    out = f(c, netlist=cells, folder=folder / "slicer_timing", vcm=vcm, rsrc=rsrc)
    src = f"{how} at {c['name']} (both pairs wired as in the lane, sp/sn at {vcm:.3f} V through {rsrc:.0f} ohm)"
    got = {}
    if "aperture_ps" in out:
        params.put("slicer_aperture", out["aperture_ps"] * 1e-12, src + ": even P slicer, clk crossing at the "
                   "pin to the instant a step at sp-sn decides")
    else:
        params.miss("slicer_aperture", f"{how} gave no aperture_ps")
    ods = [od for od in (10, 20, 40) if f"t_loop_{od}mv_ps" in out]
    if len(ods) < 3:
        say(f"slicer timing at {c['name']}: no loop time at " + ", ".join(f"{od} mV" for od in (10, 20, 40)
                                                                     if od not in ods) + " (the loop did not close there)")
    if len(ods) >= 2 and 20 in ods:
        x = np.log(20.0 / np.array(ods, float))
        y = np.array([out[f"t_loop_{od}mv_ps"] for od in ods]) * 1e-12
        tau, t20 = np.polyfit(x, y, 1)
        fit_err = np.abs(np.polyval([tau, t20], x) - y).max()
        params.put("slicer_tres20", t20, src + ": clk at the pin to the later of dmux and dmuxb, worst of both "
                   f"halves, fitted with slicer_tau to t_loop at {', '.join(str(od) for od in ods)} mV ({', '.join(f'{v * 1e12:.0f}' for v in y)} ps; "
                   f"largest fit error {fit_err * 1e12:.1f} ps)")
        params.put("slicer_tau", tau, "the same fit: t(v) = tres20 + tau ln(20 mV / v)")
        got["t_loop_20mv"] = out["t_loop_20mv_ps"] * 1e-12
    else:
        for k in ("slicer_tres20", "slicer_tau"):
            params.miss(k, f"{how} gave no t_loop at 20 mV and one more of 10 and 40 mV")
    if "cin_ff" in out:
        got["c_pin"] = out["cin_ff"] * 1e-15
    if "aperture_ps" in out:
        got["aperture_ps"] = out["aperture_ps"]
    if "cm_inst_v" in out:
        got["pair_cm_v"] = out["cm_inst_v"]
    thr = {n: out[f"thr_{n}_mv"] for n in ("ieP", "ieM", "ioP", "ioM") if f"thr_{n}_mv" in out}
    if len(thr) == 4:
        got["pair_thr_mv"] = thr
    if "setup_ps" in out and "hold_ps" in out:
        got["flop_setup"], got["flop_hold"] = out["setup_ps"] * 1e-12, out["hold_ps"] * 1e-12
    for k in ("retime_setup_slack_ps", "retime_hold_slack_ps"):
        if k in out:
            got["timing_" + k] = out[k]
    loops = " / ".join(f"{out.get('t_loop_%dmv_ps' % od, float('nan')):.0f}" for od in (10, 20, 40))
    say(f"[char {c['name']}]   pair timing: aperture {out.get('aperture_ps', float('nan')):.1f} ps, "
        f"t_loop 10/20/40 mV {loops} ps, "
        f"pin C {out.get('cin_ff', float('nan')):.1f} fF, flop setup {out.get('setup_ps', float('nan')):.0f} ps, "
        f"hold {out.get('hold_ps', float('nan')):.0f} ps, sp/sn CM at the instants {out.get('cm_inst_v', float('nan')):.4f} V "
        f"(driven at {vcm:.4f} V)")
    return got


TRIM_CODES = [0, 1, 2, 4, 8, 16, 32]        # code 0 and each bit alone: thr0 and the per-bit weights
TRIM_LSB_GUESS = 2.0                        # mV: the design LSB, for the first guesses only
TAP_TRIM_WINDOW = 8.0                       # mV: see tap_table_trim
TAP_FIRST = 7                               # the tap code read beside the trim codes (the pair's timing run's)
TAP_PAIR_RATIO = 1.02                       # first guess of a slicer's threshold at TAP_FIRST: TAP_OFF_GUESS plus
TAP_OFF_GUESS = -3.0                        # this ratio times the pair's timing run's (the tables' h1 there was
                                            # 1.024 times the pair's at tt, ss and ff, their offset -2.5..-3.9 mV,
                                            # with the tables at the pair's CM, 2026-12-21 04:44..05:00 UTC; 1.10..1.14
                                            # and -1.5..-2.6 mV at the CTLE's CM: in the pair's run the other half's
                                            # +-250 mV precedes each decision)
TAP_GUESS_STEP = 13.0                       # mV a tap code: the first guess without the pair's timing run
FAR_APART = 8.0                             # mV: P and M at tap code TAP_FIRST whose mean lies further from zero
                                            # than this do not share an offset (a dead trim bit: 31 mV; with
                                            # nominal devices within 1 mV, tt..ff): each slicer's points are
                                            # then guessed from its own threshold in the pair's timing run


def trim_points(at32=None):
    """Each slicer at code 0 and each single-bit code (the other at 32, tap 0); at32: {sel: the
    threshold expected at code 32} (default 0)."""
    import slicer_soft
    at32 = at32 or {1: 0.0, 0: 0.0}
    return [slicer_soft.point(sel, trimp=code if sel else 32, trimm=32 if sel else code,
                              guess=at32[sel] + TRIM_LSB_GUESS * (code - 32)) for sel in (1, 0) for code in TRIM_CODES]


def trim_from(thr):
    """{side: (thr0, [w0..w5])} from the thresholds of trim_points() (mV)."""
    n = len(TRIM_CODES)
    return {side: (thr[i * n], [thr[i * n + b + 1] - thr[i * n] for b in range(6)]) for i, side in enumerate("PM")}


def table_points(pair_thr=None):
    """The points of the tables' one run (benches/slicer_soft.py run), in the order of the two runs it
    replaces: P at tap code 0 (trims 32) right after the calibration point of the same codes; each slicer
    at code 0 and each single-bit code (trim_points()); P at tap code TAP_FIRST, M at tap code 0, M at
    TAP_FIRST, guessed from the pair's timing run (pair_thr: its four thresholds, mV) where it ran; then
    the other tap codes, which wait for those four points and are guessed on the line through them
    (table_guide()). Code 32 is read twice on purpose: after the calibration point as the tap table's code
    0 and after code 16 as the trim's code 32, each as before (one trim code's cycle of settling leaves
    the second 0.38 mV below the first, tt).

    Where the pair's P and M do not share an offset (far_apart()), each slicer's code-32 points are
    guessed at its own threshold in the pair's run less TAP_FIRST design tap steps, and M's points are
    marked "own": the calibration point (P) does not move them."""
    import slicer_soft
    at32 = {1: TAP_OFF_GUESS, 0: TAP_OFF_GUESS}
    if pair_thr:
        h = (pair_thr["ieP"] + pair_thr["ioP"] - pair_thr["ieM"] - pair_thr["ioM"]) / 4
        off = sum(pair_thr.values()) / 4 + TAP_OFF_GUESS
        g = (off + TAP_PAIR_RATIO * h, off - TAP_PAIR_RATIO * h)
        if far_apart(pair_thr):
            at32 = {1: (pair_thr["ieP"] + pair_thr["ioP"]) / 2 - TAP_FIRST * TAP_GUESS_STEP,
                    0: (pair_thr["ieM"] + pair_thr["ioM"]) / 2 + TAP_FIRST * TAP_GUESS_STEP}
    else:
        g = (TAP_FIRST * TAP_GUESS_STEP, -TAP_FIRST * TAP_GUESS_STEP)
    far = pair_thr is not None and far_apart(pair_thr)
    pts = [slicer_soft.point(1, guess=at32[1])] + trim_points(at32 if far else None)
    pts += [slicer_soft.point(1, tap=TAP_FIRST, guess=g[0]), slicer_soft.point(0, guess=at32[0]),
            slicer_soft.point(0, tap=TAP_FIRST, guess=g[1])]
    if far:
        for p in pts:
            if p["sel"] == 0:
                p["own"] = True
    pts += [dict(slicer_soft.point(sel, tap=k), later=True) for sel in (1, 0) for k in range(1, 16) if k != TAP_FIRST]
    return pts


def far_apart(pair_thr):
    """True where the pair's run puts P and M at tap code TAP_FIRST about a mean further than FAR_APART
    from zero: the two slicers do not share an offset (a dead trim bit)."""
    return abs(sum(pair_thr.values()) / 4) > FAR_APART


def table_anchors():
    """{sel: (index of tap code 0, index of tap code TAP_FIRST)} in table_points()."""
    n = 1 + 2 * len(TRIM_CODES)
    return {1: (0, n), 0: (n + 1, n + 2)}


def table_needs():
    """Indexes of the points the later ones wait for: each slicer at tap codes 0 and TAP_FIRST."""
    return sorted(i for pair in table_anchors().values() for i in pair)


def table_guide(thr, pts):
    """The later tap codes' guesses on the line through each slicer's tap codes 0 and TAP_FIRST."""
    for p in pts:
        if p.get("later"):
            i0, i1 = table_anchors()[p["sel"]]
            p["guess"] = thr[i0] + (thr[i1] - thr[i0]) * p["tap"] / TAP_FIRST


def tables_from(pts, thr):
    """({side: (thr0, [w0..w5])}, vp[16], vm[16]) in mV from the one run of table_points()."""
    n = 2 * len(TRIM_CODES)
    trims = trim_from(thr[1:1 + n])
    tap = {1: {}, 0: {}}
    for i, (p, x) in enumerate(zip(pts, thr)):
        if not 1 <= i <= n:          # past the trim points (their code 32 is the trim's, not the tap table's)
            tap[p["sel"]][p["tap"]] = x
    return trims, [tap[1][k] for k in range(16)], [tap[0][k] for k in range(16)]


def tap_table_trim(thr0, w):
    """The trim code at which a slicer's tap table is taken: 32, as the contract says, when the threshold
    there lies within TAP_TRIM_WINDOW of zero; otherwise the code whose threshold (thr0 + weights of its
    bits) lies nearest zero, so that a slicer with a dead trim bit still gets its tap table measured."""
    def thr(code):
        return thr0 + sum(x for b, x in enumerate(w) if (code >> b) & 1)
    if abs(thr(32)) <= TAP_TRIM_WINDOW:
        return 32
    return min(range(64), key=lambda code: abs(thr(code)))


def slicer_tables(c, cells, folder, params, vcm, rsrc, pair_thr=None, cm_delay=None):
    """The slicer keys but kickback: trim weights and tap tables from one soft run (benches/slicer_soft.py,
    table_points()), noise from slicer_soft.noise, at this corner, the pair driven at vcm (the common
    mode that both pairs leave at their sampling instants in the pair's timing run) through the CTLE's
    output resistance (DR-7). pair_thr: the pair's timing run's thresholds (mV), for the first guesses
    at tap code TAP_FIRST. cm_delay (s): the aperture, at which the tables' own instants' CM is read
    (table_cm_v, which the lane compares with its own)."""
    import slicer_soft
    f = folder / "slicer_char"
    f.mkdir(parents=True, exist_ok=True)
    where = f"at {c['name']}, sp/sn at {vcm:.3f} V through {rsrc:.0f} ohm"
    t0 = cpu_now()
    pts = table_points(pair_thr)
    far = pair_thr is not None and far_apart(pair_thr)      # the calibration point (P, trims 32, tap 0) where
    cal = slicer_soft.point(1, guess=pts[0]["guess"]) if far else None   # the pair's run puts it
    thr, run = slicer_soft.run(c, pts, cells, f, "tables", vcm, rsrc, guide=table_guide, needs=table_needs(), cal=cal,
                               cm_delay=cm_delay)
    t1 = cpu_now()
    how = (f"benches/slicer_soft.py run {where}: each threshold from two decisions straddling it, split by "
           f"the regeneration law (tau {run['tau'] * 1e12:.1f} ps from a calibration point, residual "
           f"{run['cal_resid']:.3f} mV), {run['passes']} passes, {run['cycles']} cycles, trims and tap codes "
           "in one run")
    table_cm = run["cm"]                     # the tables' own instants' CM (run is reused below)
    trims, vp, vm = tables_from(pts, thr)
    for side in "PM":
        thr0, w = trims[side]
        params.put(f"slicer_{side}_thr0", thr0 * 1e-3, how + f"; {side} slicer at trim code 0 (other at 32, tap 0)")
        params.put(f"slicer_{side}_trim_w", [x * 1e-3 for x in w], "the same run: threshold at code 2^b less thr0")
        say(f"[char {c['name']}]   trim {side}: thr0 {thr0:.2f} mV, weights "
            + " ".join(f"{x:.2f}" for x in w) + f" mV, reach at code 63 {thr0 + sum(w):.2f} mV")
    tap_trim = {side: tap_table_trim(*trims[side]) for side in "PM"}
    if tap_trim == {"P": 32, "M": 32}:
        h1 = [(p - m) / 2 for p, m in zip(vp, vm)]
        src = "the same run of benches/slicer_soft.py: tap codes 0..15 at trims 32"
    else:                    # a slicer far from zero at code 32 (a dead trim bit): its own run at the trims found
        at = {side: trims[side][0] + sum(x for b, x in enumerate(trims[side][1]) if (tap_trim[side] >> b) & 1)
              for side in "PM"}
        h1, vp, vm, run = slicer_soft.tap_table(c, cells, f, vcm, rsrc, trimp=tap_trim["P"], trimm=tap_trim["M"],
                                                center={1: at["P"], 0: at["M"]},
                                                shape={1: [x - vp[0] for x in vp], 0: [x - vm[0] for x in vm]})
        src = (f"benches/slicer_soft.py tap_table {where} (tau {run['tau'] * 1e12:.1f} ps, {run['passes']} passes, "
               f"{run['cycles']} cycles): tap codes 0..15, trims P {tap_trim['P']}, M {tap_trim['M']}")
    say(f"[char {c['name']}]   tap thresholds at code {TAP_FIRST}: P {vp[TAP_FIRST]:.2f}, M {vm[TAP_FIRST]:.2f} mV")
    params.put("slicer_P_tap", [(x - vp[0]) * 1e-3 for x in vp], src + ": P threshold less its value at code 0")
    params.put("slicer_M_tap", [(x - vm[0]) * 1e-3 for x in vm], src + ": M threshold less its value at code 0")
    say(f"[char {c['name']}]   tap: h1 at codes 0, 7, 15 {h1[0]:.2f} / {h1[7]:.2f} / {h1[15]:.2f} mV, steps "
        f"{min(h1[k + 1] - h1[k] for k in range(15)):.2f}..{max(h1[k + 1] - h1[k] for k in range(15)):.2f} mV")
    pt = slicer_soft.point(1, trimp=tap_trim["P"], trimm=tap_trim["M"])
    t2 = cpu_now()
    sigma = slicer_soft.noise(c, pt, vp[0], run["tau"], netlist=cells, folder=f, vcm=vcm, rsrc=rsrc)
    say(f"[char {c['name']}]   slicer tables CPU: trims and taps {t1 - t0:.0f} s, noise {cpu_now() - t2:.0f} s")
    params.put("slicer_noise", sigma * 1e-3, f"benches/slicer_soft.py noise {where}: seeded trrandom input noise "
               f"of the pair's thermal density, {2 * slicer_soft.NOISE_N} decisions at the threshold "
               f"-+{slicer_soft.LEVELS[1]:g} mV, overdrives "
               "by the regeneration law")
    out = {"trim_P": trims["P"], "trim_M": trims["M"], "h1_table_mv": h1, "soft_tau_ps": run["tau"] * 1e12,
           "tap_trim": tap_trim}
    if table_cm is not None:
        out["table_cm_v"] = table_cm
        say(f"[char {c['name']}]   sp/sn CM at the tables' sampling instants {table_cm:.4f} V (driven at {vcm:.4f} V)")
    return out


def table_drive(c, cells, folder, vcm, rsrc, pair_cm, aperture_ps, tap=TAP_FIRST):
    """{"table_drive_v"}: the CM at which the one-pair slicer runs are driven so that their sampling
    instants sit at pair_cm (both pairs' CM at their instants, the pair's timing run): the drive d with
    d - dip(d) = pair_cm, dip(d) the dip one pair leaves at its own instants driven at d
    (benches/slicer_char.py cm_dip, at tap code TAP_FIRST, the timing run's and the middle of the
    tables' codes: the tap units load the inputs too), which grows with d (about 0.2 mV a mV at tt);
    read at the front end's CM vcm and at vcm's answer, the drive by the secant through the two. vcm
    itself where the timing run gave no CM or no aperture. tap: the code the dip is read at (a bench
    at one tap code reads it there)."""
    import slicer_char
    if pair_cm is None or aperture_ps is None:
        say(f"[char {c['name']}]   no CM or aperture from the pair's timing run: the slicer tables at the front end's CM")
        return {"table_drive_v": vcm}
    f = folder / "slicer_char"
    d0, dip0 = vcm, slicer_char.cm_dip(c, cells, f, vcm, rsrc, aperture_ps, name="cm_dip_0", tap=tap) * 1e-3
    d1 = pair_cm + dip0
    dip1 = slicer_char.cm_dip(c, cells, f, d1, rsrc, aperture_ps, name="cm_dip_1", tap=tap) * 1e-3
    s = (dip1 - dip0) / (d1 - d0) if d1 != d0 else 0.0
    d = (pair_cm + dip0 - s * d0) / (1 - s) if s < 1 else d1
    say(f"[char {c['name']}]   both pairs' CM at their instants {pair_cm:.4f} V; one pair's dip at its own "
        f"{dip0 * 1e3:.1f} mV driven at {d0:.4f} V, {dip1 * 1e3:.1f} mV at {d1:.4f} V: the slicer tables driven at "
        f"{d:.4f} V")
    return {"table_drive_v": d}


def lane_cm_drive(c, cells, folder, vcm, rsrc, tap=TAP_FIRST):
    """The drive of a one-pair slicer bench (benches/slicer_tap.py, benches/slicer_offset.py) that puts
    its sampling instants at the lane's CM (LB-1, DR-7): lane_cm_run for the CM both pairs leave at
    their instants and the aperture, then table_drive for the one-pair drive that samples there.
    {"drive_v", "pair_cm_v", "aperture_ps"}. tap: the code of the one-pair dip runs, the bench's own
    where it runs at one code (the dip grows with it)."""
    pair = lane_cm_run(c, cells, folder, vcm, rsrc)
    d = table_drive(c, cells, folder, vcm, rsrc, pair["cm_inst_v"], pair["aperture_ps"], tap)["table_drive_v"]
    return {"drive_v": d, "pair_cm_v": pair["cm_inst_v"], "aperture_ps": pair["aperture_ps"]}


def lane_cm_run(c, cells, folder, vcm, rsrc):
    """{"cm_inst_v", "aperture_ps"}: the short run of the pair's deck (benches/slicer_timing.py lane_cm:
    both pairs wired as in the lane at the timing run's tap code, sp/sn at the CTLE's CM vcm through
    rsrc, the clocks as in the timing run; the even P search, a few cycles of the loop's patterns and
    the aperture's bisection), read where the whole timing run reads them (design note "Slicer tap: at
    the lane's common mode h1 at code 15 is under 150 mV at ss"). A run that gives no CM or no
    aperture is an error: the bench would sit at the CTLE's CM, not the lane's."""
    import slicer_timing
    out = slicer_timing.lane_cm(c, cells, Path(folder) / "slicer_timing", vcm, rsrc)
    missing = [k for k in ("cm_inst_v", "aperture_ps") if k not in out]
    if missing:
        raise common.BenchError("the pair's lane CM run gave no " + " and no ".join(missing)
                                + ": no lane CM to drive the slicer at")
    say(f"[char {c['name']}]   lane CM run: sp/sn CM at both pairs' instants {out['cm_inst_v']:.4f} V, aperture "
        f"{out['aperture_ps']:.1f} ps (driven at {vcm:.4f} V)")
    return out


def lane_cm_figures(vcm, lane_drive, inst_cm):
    """The CM figures a slicer bench prints (mV): the CTLE's CM (ctle_cm_mv), the lane's at both pairs'
    instants (lane_cm_mv), the bench's drive (drive_cm_mv), the CM at the bench's own sampling instants
    (inst_cm_mv) and that less the lane's (inst_cm_vs_lane_mv). inst_cm None (the bench's run gave no
    reading) is an error."""
    if inst_cm is None:
        raise common.BenchError("no sp/sn common mode read at the bench's sampling instants")
    return {"ctle_cm_mv": vcm * 1e3, "lane_cm_mv": lane_drive["pair_cm_v"] * 1e3,
            "drive_cm_mv": lane_drive["drive_v"] * 1e3, "inst_cm_mv": inst_cm * 1e3,
            "inst_cm_vs_lane_mv": (inst_cm - lane_drive["pair_cm_v"]) * 1e3}


def slicer_kick(c, cells, folder, params, vcm, rsrc, aperture_ps, tap_trim):
    """kick_diff and kick_cm from benches/slicer_char.py kickback at the aperture of the pair's timing
    run, the slicers at the trims of their tap tables."""
    import slicer_char
    kick = slicer_char.kickback(c, cells, folder / "slicer_char", vcm, rsrc, aperture_ps=aperture_ps,
                                trimp=tap_trim["P"], trimm=tap_trim["M"])
    src = (f"benches/slicer_char.py kickback at {c['name']}, sp/sn at {vcm:.3f} V through {rsrc:.0f} ohm (the CM of "
           "the slicer tables' drive: kick_cm is the drop below it): P slicer, input alternating, at the other half's instant")
    params.put("kick_diff", kick["kick_diff_mv"] * 1e-3, src)
    params.put("kick_cm", kick["kick_cm_mv"] * 1e-3, src)


# ----------------------------------------------------------------------------------------------

def characterise(c, folder, cells=None, with_clock=True, with_slicer=True, zero=None):
    """Run every characterisation at corner c in folder; write folder/model.params.

    zero: the zeroing run already made at this corner and load (the model bench's, before this
    characterisation), as (value in V, its source line); it is then not repeated.

    Returns (params, info): info holds the figures the benches print or use beside the file
    (vcm at the table's CM, pin C, loop time, retime setup and hold, CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = cells if cells is not None else common.cells_netlist()
    need = ["rx_term", "ctle", "specpair"] + (["clkbuf", "div4", "deser4"] if with_clock else [])
    have = lane.subcircuits(cells)
    missing = [b for b in need if b not in have]
    if missing:
        raise common.BenchError(f"the cells' netlist has no subcircuit for {', '.join(missing)}")
    bad = [b for b in lane.behavioural_lines(cells) if b.split(":")[0] in need]
    if bad:
        raise common.BenchError("the characterisation measures transistor blocks only; behavioural or ideal "
                                "elements in: " + "; ".join(bad[:4]))
    start = cpu_now()
    stages = {}
    p = Params()
    p.put("corner", c["name"], "the corner of this run")
    p.put("vdd", c["vdd"], "the corner's supply")
    p.put("temp", c["temp"], "the corner's temperature")
    p.put("ui", UI, "2 Gb/s")
    p.put("dt", DT, "the sample step chosen for the response tables (UI/50)")
    info = {}

    def stage(name, fn, *a):
        t0 = cpu_now()
        say(f"[char {c['name']}] {name}")
        r = fn(*a)
        stages[name] = cpu_now() - t0
        info.update(r or {})
        return r

    # the zeroing residual first: it needs no slicer (its load is the pin C budget, C_PIN_ZERO)
    if zero is None:
        stage("zeroing residual", zero_residual, c, cells, folder, C_PIN_ZERO, p)
    else:
        p.put("zero_residual", zero[0], zero[1])
        info["zero_residual_mv"] = zero[0] * 1e3
    # the CTLE's operating point (output CM and resistance, which the slicer benches drive the pair
    # with: DR-7), then the pairs' pin capacitance, which loads every front-end run (FC-5)
    op = stage("front end: operating point", frontend_ac, c, cells, folder / "op", 0.0, Params(), "wire C only")
    if with_slicer:
        timing = stage("slicer timing", slicer_timing, c, cells, folder, p, op["vcm_op"], op["rout_ohm"])
    else:
        timing = {}
        for k in TIMING_KEYS + SLICER_KEYS:
            p.miss(k, "the slicer pair was not characterised (development run)")
    c_pin = timing.get("c_pin")
    if c_pin is None:
        pin_src = "the lane's wire C only (MISSING: the pairs' pin C from benches/slicer_timing.py)"
        c_pin = 0.0
        info["pin_c_missing"] = True
    else:
        pin_src = f"the lane's wire C and both pairs' measured pin C ({c_pin * 1e15:.1f} fF each)"
    info["c_pin"] = c_pin
    ac = stage("front end: ac, noise, DC", frontend_ac, c, cells, folder, c_pin, p, pin_src)
    stage("front end: pulses", frontend_tran, c, cells, folder, c_pin, p, pin_src)
    info["ctle_pulse_error_pct"] = ctle_pulse_check(np.array(p.items["chan14_pulse"][0][1:]), info["fe_pulse"],
                                                    info["ctle_fit"])
    say(f"[char {c['name']}]   chan14_pulse through the fitted CTLE against fe_pulse: peak error "
        f"{info['ctle_pulse_error_pct']:.1f} % of fe_pulse's peak")
    if with_clock:
        stage("clock-only lane run", clock_only, c, cells, folder, p)
    # the slicer tables, noise and kickback: one pair, driven through the CTLE's output resistance so
    # that the CM at its sampling instants is the one both pairs leave at theirs in the pair's timing
    # run (as in the lane; DR-7): that CM plus the dip one pair leaves at its own instants
    if with_slicer:
        ap = timing.get("aperture_ps")
        drive = stage("slicer tables' drive", table_drive, c, cells, folder, info["vcm"], ac["rout_ohm"],
                      timing.get("pair_cm_v"), ap)
        tabs = stage("slicer tables", slicer_tables, c, cells, folder, p, drive["table_drive_v"], ac["rout_ohm"],
                     timing.get("pair_thr_mv"), None if ap is None else ap * 1e-12)
        stage("slicer kickback", slicer_kick, c, cells, folder, p, drive["table_drive_v"], ac["rout_ohm"],
              ap, tabs["tap_trim"])
    info["stages_cpu_s"] = stages
    info["characterise_cpu_s"] = cpu_now() - start
    info["missing"] = dict(p.missing)
    p.write(folder / "model.params")
    say(f"[char {c['name']}] parameter file {folder / 'model.params'}; {len(p.missing)} key(s) missing; "
        f"CPU {info['characterise_cpu_s']:.0f} s (" + ", ".join(f"{k} {v:.0f}" for k, v in stages.items()) + ")")
    return p, info


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default=None, help="default: $SIGNOFF_CORNER or tt")
    ap.add_argument("--out", default=None, help="also copy the parameter file here")
    ap.add_argument("--no-clock", action="store_true", help="leave out the clock-only lane run")
    ap.add_argument("--no-slicer", action="store_true", help="leave out the slicer pair (development)")
    args = ap.parse_args()
    try:
        c = common.corner(args.corner)
        folder = common.workdir("characterise", c["name"])
        p, info = characterise(c, folder, with_clock=not args.no_clock, with_slicer=not args.no_slicer)
    except (common.BenchError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if args.out:
        p.write(args.out)
    print(f"characterise_cpu_s = {info['characterise_cpu_s']:.1f}")
    for k, v in info["stages_cpu_s"].items():
        print(f"cpu_{re.sub(r'[^a-z0-9]+', '_', k.lower()).strip('_')}_s = {v:.1f}")
    if p.missing:
        print("missing keys: " + ", ".join(p.missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
