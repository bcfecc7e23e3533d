"""Bench stimulus: the PRBS7 pattern and the far-end driver's differential PWL.

PRBS7 is x^7 + x^6 + 1, the same polynomial as the logic's checker. The driver gives
800 mVppd into a matched 100 ohm: an EMF of +-0.8 V differential behind 50 ohm per side,
with straight 40 ps (0-100 %) edges.
"""

UI = 500e-12          # 2 Gb/s
EDGE = 40e-12         # driver edge, 0-100 %
EMF_PP = 1.6          # differential EMF, peak to peak: 800 mVppd into a matched 100 ohm


def prbs7(n, state=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1), Fibonacci form, from a non-zero 7-bit state. Fixed seed."""
    if not 0 < state < 128:
        raise ValueError("PRBS7 state must be 1..127")
    bits = []
    for _ in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def pwl_points(bits, t0=0.0, ui=UI, edge=EDGE, high=1.0, low=-1.0):
    """(time, level) corners of an NRZ waveform: bit k is held from t0 + k*ui, edges centred on the boundary."""
    pts = [(0.0, high if bits[0] else low)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            tb = t0 + k * ui
            a, b = (high, low) if bits[k - 1] else (low, high)
            pts.append((tb - edge / 2, a))
            pts.append((tb + edge / 2, b))
    return pts


def pwl_text(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def driver_sources(bits, t0, vcm_name="vcm_tx", scale=EMF_PP / 2):
    """SPICE lines for the two driver EMFs (nodes drvp, drvn, against 0), each +-scale/2 around 0.

    The board AC coupling in the channel fixture removes the driver's common mode, so the EMFs swing
    around 0 V; each side carries half of the differential EMF.
    """
    half = scale / 2
    pp = pwl_points(bits, t0, high=half, low=-half)
    pn = [(t, -v) for t, v in pp]
    return [f"Vdrvp drvp 0 PWL({pwl_text(pp)})", f"Vdrvn drvn 0 PWL({pwl_text(pn)})"]


if __name__ == "__main__":
    b = prbs7(127)
    assert sum(b) == 64, sum(b)
    assert prbs7(254)[:127] == prbs7(254)[127:], "PRBS7 repeats every 127 bits"
    print("prbs7 ok: 127-bit period, 64 ones")
