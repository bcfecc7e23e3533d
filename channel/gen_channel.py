#!/usr/bin/env python3
"""Generate channel/channel.spice: the bench channels, 14 dB and 18 dB at 1 GHz, as RLGC ladders.

The trace: about 90 cm of narrow FR-4 differential backplane trace, per side an uncoupled 50 ohm
line (the odd mode of the pair; the pair's coupling is left out), in three segments:
TX line card 10 cm, connector, backplane 70 cm, connector, RX line card 10 cm.

Per metre the trace has skin loss, R(f) = Rdc + Rs*sqrt(f/1 GHz) with the same internal
reactance (Z = Rs*(1+j)*sqrt(f/1 GHz)), and dielectric loss, G(f) = w*C*tan(delta). The delay
is taken out of the ladder: each segment is an ideal lossless T line (rel=10) with the
segment's delay, and ladder cells of about 10 cm with no line L or C that hold the loss:

  series arm: Rdc, half the skin (five R||L pairs), and the dual of half the dielectric
              (three R||L pairs, R = Z0^2*G, L = Z0^2*C of the branch);
  shunt arm:  half the dielectric (three series R-C branches), and the dual of half the skin
              (five series R-C branches, R = Z0^2/R, C = L/Z0^2 of the pair).

With shunt = series/Z0^2 (Rdc aside) each cell is 50 ohm at every frequency, so the cells need
no line delay of their own, and a cell passes exp(-(Rdc/2 + Zskin/2 + Z0^2*Ydiel/2)/Z0) per its
length: the low-loss line's own propagation, skin in R and dielectric in G, split equally
between each loss's own arm and its dual. Cells are symmetric T's; a segment of n cells is
Z/2, Y, Z, Y, ... Y, Z/2. The conductor resistance Rs (skin with roughness) is solved here, on
the element values written out, for 14.3 dB at 1 GHz with 200 fF per pin at each end; the
18 dB channel is the same trace with a longer backplane, solved for 18.3 dB. The script also
compares the pulse with that of an exact distributed line of the same laws and delay.

Run: python3 channel/gen_channel.py   (numpy only; writes channel/channel.spice, prints a summary)
"""
from pathlib import Path
import numpy as np

Z0 = 50.0                 # ohm per side: 100 ohm differential, odd mode
TPD = 6.67e-12            # s/mm: FR-4 stripline, permittivity about 4.0
CARD_MM = 100.0           # each line card (TX and RX), trace to connector
BP14_MM = 700.0           # backplane of the 14 dB channel (90 cm in all)
CELL_MM = 100.0           # about one ladder cell per 10 cm: 0.16 Np a cell at 1 GHz keeps exp(-x) exact
F_LOSS = 1e9              # the loss is specified at 1 GHz
TARGET14, TARGET18 = 14.3, 18.3   # dB, the middles of the rows 14.0..14.6 and 18.0..18.6
C_PAD = 200e-15           # F per pin at each end: pad and ESD
C_AC = 100e-9             # F per side: board AC coupling
L_CONN, C_CONN = 0.3e-9, 0.35e-12   # connector: pin L, via-barrel C, pin L (41 ohm, 15 ps)

# Laws of the trace, per metre.
RDC_M = 13.0              # ohm/m: about 3 mil x 0.7 mil (half-ounce) copper, plus the return planes
TAND = 0.020              # FR-4 loss tangent
# Rs (ohm/m at 1 GHz, skin with roughness) is solved for the loss; about 130 ohm/m is expected.
# Skin: five R||L pairs, corners log-spaced 13.9 MHz..30.7 GHz, weights (x Rs) from a least-squares
# fit of (1+j)*sqrt(f/1 GHz) over 50 MHz..6 GHz: real part within 2.8 %, imaginary within 4.5 %.
SKIN_F = [13.9e6, 95.1e6, 652.5e6, 4.4776e9, 30.726e9]
SKIN_W = [0.1776, 0.2442, 0.7255, 1.674, 8.343]
# Dielectric: three series R-C branches, corners 100 MHz..6.31 GHz, weights (x G at 1 GHz) from a
# least-squares fit of G ~ f over 100 MHz..6 GHz: within 2.6 %.
DIEL_F = [100e6, 794e6, 6.31e9]
DIEL_W = [0.1623, 0.9899, 10.239]

OUT = Path(__file__).resolve().parent / "channel.spice"


def fit_errors():
    """The branch fits' worst errors over their bands (real, imaginary for skin; real for dielectric)."""
    f = np.logspace(np.log10(50e6), np.log10(6e9), 300)
    x = f[:, None] / np.array(SKIN_F)[None, :]
    z = (1j * x / (1 + 1j * x)) @ np.array(SKIN_W)
    t = (1 + 1j) * np.sqrt(f / 1e9)
    f2 = np.logspace(8, np.log10(6e9), 300)
    x2 = f2[:, None] / np.array(DIEL_F)[None, :]
    g = ((1j * x2 / (1 + 1j * x2)) @ np.array(DIEL_W)).real
    return abs(z.real / t.real - 1).max(), abs(z.imag / t.imag - 1).max(), abs(g / (f2 / 1e9) - 1).max()


class Cell:
    """Element values of one ladder cell of length mm (series arm full; the half arm is half of it)."""

    def __init__(self, rs_m, mm):
        m = mm / 1000.0
        self.mm = mm
        self.rdc = RDC_M * m
        # half the skin in the series arm: R||L pairs
        self.skin = [(rs_m * m * w / 2, rs_m * m * w / 2 / (2 * np.pi * fc)) for w, fc in zip(SKIN_W, SKIN_F)]
        # half the dielectric in the shunt arm: series R-C, G at 1 GHz = w*C*tand over the cell
        g1 = 2 * np.pi * F_LOSS * (TPD * mm / Z0) * TAND
        self.diel = [(1 / (g1 * w / 2), g1 * w / 2 / (2 * np.pi * fc)) for w, fc in zip(DIEL_W, DIEL_F)]
        # duals: series-arm R||L for each dielectric branch; shunt-arm R-C for each skin pair
        self.diel_dual = [(Z0 * Z0 / r, Z0 * Z0 * c) for r, c in self.diel]
        self.skin_dual = [(Z0 * Z0 / r, l / (Z0 * Z0)) for r, l in self.skin]

    def z(self, f, share=1.0):
        w = 2 * np.pi * f
        z = self.rdc + 0j * f
        for r, l in self.skin + self.diel_dual:
            z = z + r * 1j * w * l / (r + 1j * w * l)
        return share * z

    def y(self, f):
        w = 2 * np.pi * f
        y = 0j * f
        for r, c in self.diel + self.skin_dual:
            y = y + 1 / (r + 1 / (1j * w * c))
        return y


def _mul(*ms):
    out = ms[0]
    for m in ms[1:]:
        out = np.einsum("ijf,jkf->ikf", out, m)
    return out


def _series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * z, one]])


def _shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * y], [y, one]])


def _tline(f, td):
    w = 2 * np.pi * f
    c, s = np.cos(w * td) + 0j, np.sin(w * td)
    return np.array([[c, 1j * Z0 * s], [1j * s / Z0, c]])


def _conn(f):
    w = 2 * np.pi * f
    return _mul(_series(1j * w * L_CONN), _shunt(1j * w * C_CONN), _series(1j * w * L_CONN))


def segment_abcd(f, cell, n):
    """n cells (Z/2, Y, Z, ..., Y, Z/2), then the segment's ideal line."""
    parts = [_series(cell.z(f, 0.5))]
    for i in range(n):
        parts.append(_shunt(cell.y(f)))
        parts.append(_series(cell.z(f, 0.5 if i == n - 1 else 1.0)))
    parts.append(_tline(f, TPD * cell.mm * n))
    return _mul(*parts)


def side_abcd(f, rs_m, bp_mm, n_bp, rx_pad=True):
    """One side as written out, TX pin to RX pin (plus the RX pad C for the loss figure)."""
    w = 2 * np.pi * f
    card = Cell(rs_m, CARD_MM)
    bp = Cell(rs_m, bp_mm / n_bp)
    parts = [_shunt(1j * w * C_PAD), _series(1 / (1j * w * C_AC)), segment_abcd(f, card, 1), _conn(f),
             segment_abcd(f, bp, n_bp), _conn(f), segment_abcd(f, card, 1)]
    if rx_pad:
        parts.append(_shunt(1j * w * C_PAD))
    return _mul(*parts)


def reference_abcd(f, rs_m, bp_mm):
    """The same trace as exact distributed lines (line L and C, skin, dielectric), for comparison."""
    w = 2 * np.pi * f

    def line(mm):
        m = mm / 1000.0
        # causal dielectric (Djordjevic-Sarkar, 2 pi x 1 kHz..1 THz): tan(delta) at 1 GHz, eps' = 1 there
        w1, w2, wn = 2 * np.pi * 1e3, 2 * np.pi * 1e12, 2 * np.pi * F_LOSS
        span = np.log(w2 / w1)
        d_eps = TAND * span * 2 / np.pi
        eps = 1 - d_eps * np.log(w2 / wn) / span + d_eps / span * np.log((w2 + 1j * w) / (w1 + 1j * w))
        y = 1j * w * (TPD * 1000 / Z0) * eps * m
        z = (RDC_M + rs_m * (1 + 1j) * np.sqrt(f / 1e9)) * m + 1j * w * Z0 * TPD * 1000 * m
        g, zc = np.sqrt(z * y), np.sqrt(z / y)
        return np.array([[np.cosh(g), zc * np.sinh(g)], [np.sinh(g) / zc, np.cosh(g)]])

    return _mul(_shunt(1j * w * C_PAD), line(CARD_MM), _conn(f), line(bp_mm), _conn(f), line(CARD_MM),
                _shunt(1j * w * C_PAD))


def s21(m):
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    return 2 / (a + b / Z0 + c * Z0 + d)


def loss_db(m):
    return -20 * np.log10(abs(s21(m)))


def bisect(fun, lo, hi, target):
    """x in lo..hi where the increasing fun(x) meets target."""
    for _ in range(60):
        mid = (lo + hi) / 2
        if fun(mid) > target:
            hi = mid
        else:
            lo = mid
    return (lo + hi) / 2


def pulse(h, f, ui=500e-12, edge=40e-12):
    """Response to a 1 UI pulse (unit height, 40 ps edges) by inverse FFT; f uniform from df."""
    p = ui * np.sinc(f * ui) * np.sinc(f * edge) * np.exp(-1j * np.pi * f * ui)
    spec = np.concatenate([[abs(h[0]) * ui], h * p])
    full = np.concatenate([spec, np.conj(spec[1:][::-1])])
    return np.fft.ifft(full).real * f[0] * len(full)


def cursors(y, per_ui):
    i = int(np.argmax(y))
    return [y[i + k * per_ui] / y[i] for k in range(-1, 6)]


def fmt(v):
    for unit, scale in (("k", 1e3), ("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(v) >= scale * 0.9995:
            return f"{v / scale:.5g}{unit}"
    return f"{v:.5g}"


def arm_lines(cell, share, tag):
    """The series arm (share 1 or 0.5) from a to b, as netlist lines."""
    out = [f".subckt ch_{tag} a b",
           f"Rdc a s0 {fmt(cell.rdc * share)}    $ DC resistance of {cell.mm * share:.4g} mm of narrow trace"]
    pairs = [(r, l, fc, "skin, half in this arm") for (r, l), fc in zip(cell.skin, SKIN_F)]
    pairs += [(r, l, fc, "dual of half the dielectric") for (r, l), fc in zip(cell.diel_dual, DIEL_F)]
    for i, (r, l, fc, why) in enumerate(pairs):
        b = "b" if i == len(pairs) - 1 else f"s{i + 1}"
        out.append(f"R{i + 1} s{i} {b} {fmt(r * share)}    $ {why}: R||L, corner {fc / 1e6:.4g} MHz")
        out.append(f"L{i + 1} s{i} {b} {fmt(l * share)}H")
    out += [f".ends ch_{tag}", ""]
    return out


def shunt_lines(cell, tag):
    out = [f".subckt ch_{tag} a"]
    branches = [(r, c, fc, "half the dielectric, G ~ f") for (r, c), fc in zip(cell.diel, DIEL_F)]
    branches += [(r, c, fc, "dual of half the skin") for (r, c), fc in zip(cell.skin_dual, SKIN_F)]
    for i, (r, c, fc, why) in enumerate(branches):
        out.append(f"R{i + 1} a g{i + 1} {fmt(r)}    $ {why}: series R-C, corner {fc / 1e6:.4g} MHz")
        out.append(f"C{i + 1} g{i + 1} 0 {fmt(c)}F")
    out += [f".ends ch_{tag}", ""]
    return out


def segment_lines(name, mm, n, tag, a, b, first):
    """Lines of one segment inside a side: n cells of kind tag from node a, its line to node b."""
    out = [f"* {name}: {mm:.4g} mm, {n} cell{'s' if n > 1 else ''} holding its loss, then its delay"]
    node = a
    for i in range(n):
        half_in = f"{first}h{i}"
        out.append(f"X{first}z{i} {node} {half_in} ch_{tag}_h" if i == 0 else f"X{first}z{i} {node} {half_in} ch_{tag}_z")
        out.append(f"X{first}y{i} {half_in} ch_{tag}_y")
        node = half_in
    out.append(f"X{first}z{n} {node} {first}e ch_{tag}_h")
    out.append(f"T{first} {first}e 0 {b} 0 z0={Z0:g} td={fmt(TPD * mm)} rel=10    $ the segment's delay, lossless")
    return out


def write(rs_m, bp18_mm, n18, summary):
    card, bp18 = Cell(rs_m, CARD_MM), Cell(rs_m, bp18_mm / n18)
    lines = [
        "* Generated by channel/gen_channel.py (python3 channel/gen_channel.py): edit the script, not this file.",
        "* rx2g bench channel, a fixture and not IP (ideal R, L, C, T elements): about 90 cm of narrow FR-4",
        "* differential backplane trace with two connectors, 14 dB at 1 GHz (channel14); the same trace with a",
        "* longer backplane, 18 dB (channel18). 100 ohm differential, per side an uncoupled 50 ohm line (odd",
        "* mode; coupling left out). Ports: txp txn = TX pins (the bench adds the driver's 50 ohm per side),",
        "* rxp rxn = RX pins (the receiver's pad C and termination are the lane's). The TX pins' 200 fF and the",
        "* board AC coupling are inside. Cells hold the loss with no line L or C (each cell 50 ohm at every",
        "* frequency: shunt arm = series arm / Z0^2); an ideal T line holds each segment's delay.",
        f"* Trace laws per metre: Rdc {RDC_M:g} ohm, skin Rs {rs_m:.4g} ohm at 1 GHz x sqrt(f) (with its internal",
        f"* reactance), tan(delta) {TAND:g}, {TPD * 1e12 * 1000:.4g} ps/m. {summary}",
        "",
    ]
    f1 = np.array([F_LOSS])
    for cell, tag, why in ((card, "c", "10 cm cell (line cards, and the backplane of channel14)"),
                           (bp18, "b18", "backplane cell of channel18")):
        theta = np.arccosh(1 + cell.z(f1)[0] * cell.y(f1)[0] / 2)
        lines.append(f"* {why}: {cell.mm:.4g} mm, {20 * np.log10(np.e) * theta.real:.3g} dB"
                     " at 1 GHz (series arm Z, shunt arm Y; Z/2 at the ends of a segment)")
        lines += arm_lines(cell, 1.0, f"{tag}_z") + arm_lines(cell, 0.5, f"{tag}_h") + shunt_lines(cell, f"{tag}_y")
    lines += ["* Connector: pin L, via barrels and pads C, pin L; a little capacitive (41 ohm, 15 ps).",
              ".subckt ch_conn a b",
              f"L1 a m {fmt(L_CONN)}H    $ pin and via, each half",
              f"C1 m 0 {fmt(C_CONN)}F    $ via barrels and pads",
              f"L2 m b {fmt(L_CONN)}H",
              ".ends ch_conn", ""]
    for name, bp_mm, n_bp, tag in (("14", BP14_MM, 7, "c"), ("18", bp18_mm, n18, "b18")):
        total = 2 * CARD_MM + bp_mm
        lines += [f"* One side of channel{name}: {total / 10:.4g} cm of trace, {TPD * total * 1e9:.4g} ns.",
                  f".subckt ch_side{name} tx rx",
                  ".ic v(tx)=0    $ AC coupling started at its bias: the TX pin at the driver's mean (0 V) in the operating point",
                  f"Cpad tx 0 {fmt(C_PAD)}F    $ TX pad and ESD, 200 fF per pin",
                  f"Cac tx k0 {fmt(C_AC)}F    $ board AC coupling, 100 nF per side"]
        lines += segment_lines("TX line card", CARD_MM, 1, "c", "k0", "k1", "t")
        lines += ["Xk1 k1 k2 ch_conn    $ first connector"]
        lines += segment_lines("backplane", bp_mm, n_bp, tag, "k2", "k3", "p")
        lines += ["Xk2 k3 k4 ch_conn    $ second connector"]
        lines += segment_lines("RX line card", CARD_MM, 1, "c", "k4", "rx", "r")
        lines += [f".ends ch_side{name}", "",
                  f".subckt channel{name} txp txn rxp rxn",
                  f"Xp txp rxp ch_side{name}    $ the two sides, uncoupled (odd mode)",
                  f"Xn txn rxn ch_side{name}",
                  f".ends channel{name}", ""]
    OUT.write_text("\n".join(lines))


def main():
    e_re, e_im, e_d = fit_errors()
    f1 = np.array([F_LOSS])
    rs = bisect(lambda r: loss_db(side_abcd(f1, r, BP14_MM, 7))[0], 10.0, 1000.0, TARGET14)
    bp18 = bisect(lambda mm: loss_db(side_abcd(f1, rs, mm, max(1, round(mm / CELL_MM))))[0], BP14_MM, 3 * BP14_MM, TARGET18)
    n18 = max(1, round(bp18 / CELL_MM))
    bp18 = bisect(lambda mm: loss_db(side_abcd(f1, rs, mm, n18))[0], BP14_MM, 3 * BP14_MM, TARGET18)
    l14 = loss_db(side_abcd(f1, rs, BP14_MM, 7))[0]
    l18 = loss_db(side_abcd(f1, rs, bp18, n18))[0]
    summary = f"Loss at 1 GHz (this netlist, ABCD): channel14 {l14:.2f} dB, channel18 {l18:.2f} dB."
    write(rs, bp18, n18, summary)
    # Against exact distributed lines of the same laws and delay.
    df = 12.5e6
    f = np.arange(1, 8001) * df
    per_ui = int(round(500e-12 * df * 2 * len(f)))
    rs_ref = bisect(lambda r: loss_db(reference_abcd(f1, r, BP14_MM))[0], 10.0, 1000.0, TARGET14)
    yl = pulse(s21(side_abcd(f, rs, BP14_MM, 7)) / 2, f)
    yr = pulse(s21(reference_abcd(f, rs_ref, BP14_MM)) / 2, f)
    print(f"skin fit: real within {e_re * 100:.1f} %, imaginary within {e_im * 100:.1f} %; dielectric within {e_d * 100:.1f} %")
    print(f"Rs = {rs:.2f} ohm/m at 1 GHz (exact lines need {rs_ref:.2f}); channel18 backplane {bp18:.1f} mm in {n18} cells")
    print(summary)
    print(f"pulse peak (1 UI, unit EMF step): ladder {yl.max():.4f}, exact lines {yr.max():.4f}")
    print("cursors -1..+5 / peak, ladder:      " + " ".join(f"{c:+.3f}" for c in cursors(yl, per_ui)))
    print("cursors -1..+5 / peak, exact lines: " + " ".join(f"{c:+.3f}" for c in cursors(yr, per_ui)))
    for fx in (10e6, 100e6, 250e6, 500e6, 1e9, 2e9, 4e9, 8e9):
        fa = np.array([fx])
        print(f"loss at {fx / 1e9:g} GHz: ladder {loss_db(side_abcd(fa, rs, BP14_MM, 7))[0]:6.2f} dB, "
              f"exact lines {loss_db(reference_abcd(fa, rs_ref, BP14_MM))[0]:6.2f} dB, "
              f"18 dB ladder {loss_db(side_abcd(fa, rs, bp18, n18))[0]:6.2f} dB")
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
