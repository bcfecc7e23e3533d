#!/usr/bin/env python3
"""The lane bench: the characterisation and the model with the real logic, then the whole transistor
lane on the codes the logic trained, PRBS7 through driver, channel and pads, in ngspice.

Run by signoff as the command bench `lane` at each corner (tt, ss, ff), or by hand:
    python3 benches/lane.py --corner tt [--bits 300]

Steps (each ngspice run in the run folder; the model bench's steps 1-2 are the same functions):
 1. characterisation (benches/characterise.py): the blocks at this corner into the model's
    parameter file, with a clock-only run of this lane deck (ck and ckb at the pairs' pins under
    the lane's real load) and the slicer's aperture (the architecture, Critical timing; DR-5).
 2. the model (tb/lane_tb: rx_model and the real rx_core in Verilator) on that file: calibration
    and tap training, the trained codes, the eye centre at sp-sn (as the signal reaches the pins:
    the front end loaded by both pairs' measured pins, FC-5) and the model's eye.
 3. lane: the whole deck with the PRBS7, the trained trims on the four slicers, the tap code decoded
    to tapt15..tapt1 as rx_core decodes it, the bench clocks delayed so that the midpoint of the two
    halves' sampling instants (clock crossing at the pin plus the aperture) sits on the model's eye
    centre. The bits are read from de/do on the falling edge of ck250, as the logic captures them, in
    the contract's order (w8 = {do3,de3,...,do0,de0}, bit 0 oldest) and compared with those sent.

Printed figures (`name = value`): every figure the model printed (train_done, codes, eye centre,
model eye, error rates), then bit_errors, bits_compared, eye_height_mv, eye_width_ui (eye conditioned
on the previous bit at each half's actual sampling instant), model_eye_error_pct, energy_pj_per_bit
(every lane supply), the per-group power, each half's phase error, the DFE loop time seen (clk at the
pin to dmux), the retime windows and their slack after the flop's own setup and hold, the sp/sn common
mode at the sampling instants against the one the slicer tables were taken at (FC-5, DR-7), the
kickback, h1 fitted on the lane run, and each stage's CPU seconds. Exits non-zero when training failed
on the model, when the model or the lane finds no open eye, or when a figure is missing.
"""
import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import rawfile  # noqa: E402
import stimulus  # noqa: E402

ROOT = common.ROOT
UI = stimulus.UI
LEAVES = ["rx_term", "ctle", "specpair", "clkbuf", "div4", "deser4"]
T_DATA = 2e-9          # first bit leaves the driver here
T_RESET = 3e-9         # divider reset released here
TSTEP, TMAX = 10e-12, 20e-12  # transient: the time-step control sets the steps, at most 20 ps
                              # (5 ps cost 3x the CPU; design note "Lane run: the transient's step limit")
CKI_EDGE = 30e-12      # bench clock edges, 0-100 %
_trapezoid = getattr(np, "trapezoid", None) or getattr(np, "trapz")
BEHAVIOURAL = re.compile(r"^\s*[abefghisvw]\w*\s", re.I)


def say(*args):
    print(*args, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------------------------
# netlists
# ----------------------------------------------------------------------------------------------

def subcircuits(text):
    """{name: body lines} of every .subckt in text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    found, name, body = {}, None, []
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            name, body = words[1].lower(), []
        elif key == ".ends" and name:
            found[name] = body
            name = None
        elif name:
            body.append(line)
    return found


def behavioural_lines(text):
    """Lines inside subcircuits that are sources, switches or behavioural elements."""
    bad = []
    for name, body in subcircuits(text).items():
        for line in body:
            stripped = line.strip()
            if stripped.startswith("*") or stripped.startswith("."):
                continue
            if BEHAVIOURAL.match(stripped):
                bad.append(f"{name}: {stripped[:60]}")
    return bad


def stand_subset(stand, names):
    """The stand-in file's models and helper subcircuits, and the stand-ins named."""
    out, keep = [], True
    for line in re.sub(r"\n\+", " ", stand).split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = words[1].lower() in names or words[1].lower().startswith("sb_")
        if keep:
            out.append(line)
        if words and words[0].lower() == ".ends":
            keep = True
    return "\n".join(out) + "\n"


def lane_cells(standins):
    """The leaf cells (signoff's netlist or circuits/), with named blocks swapped for stand-ins."""
    text = common.cells_netlist()
    if standins:
        stand = (ROOT / "benches/standins/standins.spice").read_text()
        subs = subcircuits(stand)
        for block in standins:
            if block not in subs:
                raise common.BenchError(f"no stand-in for '{block}'")
        # drop the transistor versions of the swapped blocks, then add the stand-in file
        kept, skip = [], False
        for line in re.sub(r"\n\+", " ", text).split("\n"):
            words = line.split()
            if words and words[0].lower() == ".subckt" and words[1].lower() in standins:
                skip = True
            if not skip:
                kept.append(line)
            if words and words[0].lower() == ".ends" and skip:
                skip = False
        text = "\n".join(kept) + "\n" + stand_subset(stand, standins)
    have = subcircuits(text)
    missing = [b for b in LEAVES if b not in have]
    if missing:
        raise common.BenchError(f"the lane's netlist has no subcircuit for {', '.join(missing)}")
    return text


CHANNEL_FILE = ROOT / "channel/channel.spice"


def channel_text(name):
    """The bench channel's netlist, which must define the subcircuit name (channel14 or channel18)."""
    if not CHANNEL_FILE.exists():
        raise common.BenchError(f"channel fixture {CHANNEL_FILE} is missing")
    text = CHANNEL_FILE.read_text()
    if name not in subcircuits(text):
        raise common.BenchError(f"channel fixture {CHANNEL_FILE} has no subcircuit {name}")
    return text


# ----------------------------------------------------------------------------------------------
# stimulus pieces
# ----------------------------------------------------------------------------------------------

def driver_lines(bits, t0):
    lines = stimulus.driver_sources(bits, t0)
    lines += ["rdrvp drvp txp 50", "rdrvn drvn txn 50", "xch txp txn padp padn channel14"]
    return lines


def code_lines(prefix, code, nbits):
    """DC sources for a code bus, MSB first: nodes prefix5..prefix0."""
    return [f"v{prefix}{k} {prefix}{k} 0 {'{vdd}' if (code >> k) & 1 else 0}" for k in range(nbits - 1, -1, -1)]


def tapt_lines(tap):
    """The tap code as rx_core decodes it: thermometer lines tapt15..tapt1, tapt[k] = (code >= k)."""
    if not 0 <= tap <= 15:
        raise common.BenchError(f"tap code {tap} is outside 0..15")
    return [f"vtapt{k} tapt{k} 0 {'{vdd}' if tap >= k else 0}" for k in range(15, 0, -1)]


def lane_instance():
    """rx_lane with the contract's ports (the project's contracts page, Ports)."""
    ports = ["padp", "padn", "zero", "cki", "ckbi", "rstb"]
    for bus in ("tep", "tem", "top", "tom"):
        ports += [f"{bus}{k}" for k in range(5, -1, -1)]
    ports += [f"tapt{k}" for k in range(15, 0, -1)]
    ports += [f"de{k}" for k in range(3, -1, -1)] + [f"do{k}" for k in range(3, -1, -1)] + ["ck250"]
    ports += ["vdda", "vdds", "vddc", "vddd", "0"]
    return "xlane " + " ".join(ports) + " rx_lane"


SUPPLIES = ("vdda", "vdds", "vddc", "vddd")


def lane_deck(c, cells, bits, cki_delay, tap, trims, tstop, name):
    vdd = c["vdd"]
    period = 2 * UI
    lines = [f"* rx2g lane bench, {name}, corner {c['name']}", common.header(c), cells,
             (ROOT / "circuits/rx_lane.spice").read_text(), channel_text("channel14")]
    lines += driver_lines(bits, T_DATA)
    lines += [f"v{s} {s} 0 {{vdd}}" for s in SUPPLIES]
    # bench clocks: ideal complementary 1 GHz, 30 ps edges, delayed to place the sampling instant
    lines += [f"vcki cki 0 PULSE(0 {{vdd}} {cki_delay:.4e} {CKI_EDGE:.3e} {CKI_EDGE:.3e} {period / 2 - CKI_EDGE:.4e} {period:.4e})",
              f"vckbi ckbi 0 PULSE({{vdd}} 0 {cki_delay:.4e} {CKI_EDGE:.3e} {CKI_EDGE:.3e} {period / 2 - CKI_EDGE:.4e} {period:.4e})",
              f"vrstb rstb 0 PWL(0 0 {T_RESET:.4e} 0 {T_RESET + 50e-12:.4e} {{vdd}})",
              "vzero zero 0 0"]
    for bus in ("tep", "tem", "top", "tom"):
        lines += code_lines(bus, trims[bus], 6)
    lines += tapt_lines(tap)
    lines.append(lane_instance())
    saves = ["v(xlane.sp)", "v(xlane.sn)", "v(xlane.ck)", "v(xlane.ckb)", "v(cki)", "v(ck250)",
             "v(xlane.dmux_e)", "v(xlane.dmux_o)", "v(xlane.d_e)", "v(xlane.d_o)",
             "v(xlane.dmuxb_e)", "v(xlane.dmuxb_o)"]
    saves += [f"v(de{k})" for k in range(4)] + [f"v(do{k})" for k in range(4)]
    saves += [f"i(v{s})" for s in SUPPLIES]
    lines += [".save " + " ".join(saves),
              ".options method=gear reltol=1e-3 rshunt=1e12",  # 1 pA/V to ground: the operating point converges at ss_cold
              ".control", "set filetype=binary",
              f"tran {TSTEP:.3e} {tstop:.4e} 0 {TMAX:.3e}",
              f"write {name}.raw " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------------------
# analysis
# ----------------------------------------------------------------------------------------------

def fit_pulse(t, vd, bits, t0, first, last, pre=2, post=8, phases=100):
    """Least-squares pulse response h_j(tau) of vd to the +-1 bit stream, for tau over one UI.

    vd(t0 + k*UI + tau) = h0 + sum_j h_j(tau) * s_{k-j}, s = 2b-1, over bits first..last.
    Returns taus, H (phases x (pre+1+post)), offsets; j runs from -pre to post.
    """
    s = 2 * np.asarray(bits, float) - 1
    ks = np.arange(first, last)
    js = np.arange(-pre, post + 1)
    A = np.stack([s[ks - j] for j in js], axis=1)
    A = np.hstack([A, np.ones((len(ks), 1))])
    taus = np.arange(phases) * UI / phases
    H, off = [], []
    for tau in taus:
        y = np.interp(t0 + ks * UI + tau, t, vd)
        sol, *_ = np.linalg.lstsq(A, y, rcond=None)
        H.append(sol[:-1])
        off.append(sol[-1])
    return taus, np.array(H), js, np.array(off)


def conditional_eye(t, vd, instants, sent_bits, bit_of_instant, span=UI, step=2e-12):
    """Eye height (V) at each offset delta about the instants, min over the previous bit's two values.

    For previous bit c in {0, 1}: lowest sample among bits that are 1 minus highest among bits that
    are 0. The offsets run a whole span (one UI) either side of the instants, so that an eye whose
    centre is off the instant is seen whole (a scan of half a UI either side cut it where the scan
    ended). Returns deltas and height per delta.
    """
    deltas = np.arange(-span, span + step / 2, step)
    b = np.array([sent_bits[k] for k in bit_of_instant])
    p = np.array([sent_bits[k - 1] for k in bit_of_instant])
    heights = []
    for d in deltas:
        v = np.interp(instants + d, t, vd)
        h = math.inf
        for cond in (0, 1):
            ones = v[(b == 1) & (p == cond)]
            zeros = v[(b == 0) & (p == cond)]
            if len(ones) == 0 or len(zeros) == 0:
                continue
            h = min(h, ones.min() - zeros.max())
        heights.append(h)
    return deltas, np.array(heights)


def eye_width(deltas, heights):
    """Largest span around delta = 0 where the height stays above 0, in seconds."""
    i0 = int(np.argmin(np.abs(deltas)))
    if heights[i0] <= 0:
        return 0.0, 0.0
    lo = i0
    while lo > 0 and heights[lo - 1] > 0:
        lo -= 1
    hi = i0
    while hi < len(deltas) - 1 and heights[hi + 1] > 0:
        hi += 1
    return deltas[hi] - deltas[lo], (deltas[hi] + deltas[lo]) / 2


def eye_phase(t, vd, instants, sent_bits, bit_of_instant):
    """Width (UI) of the conditional eye about the instants and the phase error (UI): the instants
    less the middle of that open span, so negative when the eye's centre lies after the instants."""
    deltas, heights = conditional_eye(t, vd, instants, sent_bits, bit_of_instant)
    width, mid = eye_width(deltas, heights)
    return width / UI, -mid / UI


def read_bits(t, raw, vdd):
    """Bits in the contract's order from de/do captured on the falling edges of ck250."""
    edges = rawfile.crossings(t, raw["v(ck250)"], vdd / 2, rising=False)
    edges = edges[edges > T_RESET + 4e-9]
    out, when = [], []
    for te in edges:
        for k in range(4):
            for bus in ("de", "do"):
                out.append(int(np.interp(te, t, raw[f"v({bus}{k})"]) > vdd / 2))
                when.append(te)
    return np.array(out), np.array(when)


# ----------------------------------------------------------------------------------------------

def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default=None, help="tt, ss, ff or ss_cold (default: $SIGNOFF_CORNER or tt)")
    ap.add_argument("--bits", type=int, default=180,
                    help="PRBS7 bits sent (167..300; 300 a corner at most; 180 gives 156 compared)")
    ap.add_argument("--cki-skew-ps", type=float, default=0.0,
                    help="add this delay to the bench clocks after placing them (the DR-5 check)")
    ap.add_argument("--dev-codes", default=None, metavar="TEP,TEM,TOP,TOM,TAP,CENTRE_PS,APERTURE_PS",
                    help="bench development only: skip the model, use these codes and this eye centre and "
                         "aperture (the bench then exits 3: the figures are not the lane on trained codes)")
    args = ap.parse_args()
    try:
        c = common.corner(args.corner)
        if not 127 + 40 <= args.bits <= 300:
            raise common.BenchError("--bits must be 167..300 (127 compared after settling, 300 a corner at most)")
        return run(c, args)
    except common.BenchError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except OSError as e:  # a netlist, channel or result file that can't be read
        print(f"error: {e}", file=sys.stderr)
        return 2


def cpu_now():
    """CPU seconds of this process and its finished children (ngspice, the model) so far."""
    me = resource.getrusage(resource.RUSAGE_SELF)
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + ch.ru_utime + ch.ru_stime


def trained(c, folder, cells, args):
    """Steps 1-2: the characterisation and the model with the real logic. Returns (params, info, model
    figures, cpu). In development mode (--dev-codes) the model is skipped and the codes are given."""
    import characterise
    import model as model_bench
    if not args.dev_codes:
        return model_bench.characterise_and_model(c, folder, cells)
    try:
        tep, tem, top, tom, tap, centre_ps, aperture_ps = [float(x) for x in args.dev_codes.split(",")]
    except ValueError:
        raise common.BenchError("--dev-codes takes TEP,TEM,TOP,TOM,TAP,CENTRE_PS,APERTURE_PS")
    t0 = cpu_now()
    params, info = characterise.characterise(c, folder, cells, with_slicer=False)
    model = {"train_done": 1, "trim_ep": tep, "trim_em": tem, "trim_op": top, "trim_om": tom, "tap_code": tap,
             "eye_centre_ps": centre_ps, "dev_aperture_ps": aperture_ps}
    return params, info, model, {"characterise_cpu_s": cpu_now() - t0, "model_cpu_s": 0.0}


def param(params, key):
    if key not in params.items:
        raise common.BenchError(f"the characterisation gave no {key}")
    return float(params.items[key][0][0])


def loop_times(t, raw, vdd, w0, w1):
    """The DFE loop seen (the architecture, Critical timing): clock crossing at each pair's pin to the
    later of its dmux and dmuxb crossings, for every decision that moved them (the other half's select)."""
    out = []
    for clk, h in (("v(xlane.ck)", "e"), ("v(xlane.ckb)", "o")):
        edges = rawfile.crossings(t, raw[clk], vdd / 2, True)
        moves = [np.sort(np.concatenate([rawfile.crossings(t, raw[f"v(xlane.{n}_{h})"], vdd / 2, True),
                                         rawfile.crossings(t, raw[f"v(xlane.{n}_{h})"], vdd / 2, False)]))
                 for n in ("dmux", "dmuxb")]
        for te in edges[(edges > w0) & (edges < w1)]:
            nxt = [m[(m > te) & (m < te + 2 * UI)] for m in moves]
            if len(nxt[0]) and len(nxt[1]):
                out.append(max(nxt[0][0], nxt[1][0]) - te)
    return np.array(out)


def retime_windows(t, raw, vdd, w0, w1):
    """Each pair's dmux against its retime edge, the pair's own next rising clk at its pin: the time
    from dmux's last move to the edge (setup window) and from the edge to its next move (hold)."""
    setups, holds = [], []
    for clk, dm in (("v(xlane.ck)", "v(xlane.dmux_e)"), ("v(xlane.ckb)", "v(xlane.dmux_o)")):
        edges = rawfile.crossings(t, raw[clk], vdd / 2, True)
        tr = np.sort(np.concatenate([rawfile.crossings(t, raw[dm], vdd / 2, True),
                                     rawfile.crossings(t, raw[dm], vdd / 2, False)]))
        for te in edges[(edges > w0) & (edges < w1)]:
            before = tr[tr < te]
            after = tr[tr > te]
            if len(before):
                setups.append(te - before[-1])
            if len(after):
                holds.append(after[0] - te)
    if not setups or not holds:
        raise common.BenchError("the lane run shows no dmux transition to time the retime against")
    return min(setups), min(holds)


def transistor_cells():
    """The lane's cells, refused if any block holds a behavioural or ideal element."""
    cells = lane_cells([])
    bad = behavioural_lines(cells + (ROOT / "circuits/rx_lane.spice").read_text())
    if bad:
        raise common.BenchError("the lane deck holds behavioural or ideal elements, so it is not a transistor lane: "
                                + "; ".join(bad[:4]))
    return cells


def run(c, args):
    folder = common.workdir("lane_skewed" if args.cki_skew_ps else "lane", c["name"])
    folder.mkdir(parents=True, exist_ok=True)
    cells = transistor_cells()
    placed = train_and_place(c, folder, cells, args)
    figures, missing = transistor_lane(c, folder, cells, placed, args.bits, args.cki_skew_ps)
    for k, v in figures.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    sys.stdout.flush()
    say(f"[lane {c['name']}] CPU: characterisation {figures['cpu_characterise_s']:.0f} s, model "
        f"{figures['cpu_model_s']:.0f} s, transistor lane {figures['cpu_lane_s']:.0f} s")
    if args.dev_codes:
        print("error: development run (--dev-codes): the codes and eye centre were given, not trained on the model",
              file=sys.stderr)
        return 3
    if missing:
        print("error: figures missing: " + "; ".join(missing), file=sys.stderr)
        return 2
    if not placed["model"]["model_eye_height_mv"] > 0 or figures["eye_height_mv"] <= 0:
        print("error: no open eye", file=sys.stderr)
        return 1
    return 0


def train_and_place(c, folder, cells, args):
    """Steps 1-2 and the placed phase: the characterisation and the model with the real logic (their
    figures printed), the trained codes, and the bench clock delay that puts the midpoint of both
    halves' instants on the model's eye centre. One call serves any number of lane runs (the phase
    scan, benches/phase_scan.py). Returns a dict: params, info, model, cpu, trims, tap, centre,
    aperture (s), clock buffer delays d_e, d_o (s), delay (the placed bench clock delay, s), dev."""
    say(f"[lane {c['name']}] 1/3 characterisation and the model with the logic")
    params, info, model, cpu = trained(c, folder, cells, args)
    for name, value in model.items():
        print(f"{name} = {value:.6g}")
    if not args.dev_codes:       # h1 at code 15 of the lane's own tap table, taken at its CM (LB-1)
        if "h1_table_mv" not in info:
            raise common.BenchError("the characterisation gave no tap table (h1_table_mv)")
        print(f"tap_table_max_mv = {info['h1_table_mv'][15]:.6g}")
    sys.stdout.flush()
    if model["train_done"] != 1:
        raise common.BenchError("training failed on the model (train_done = 0): no trained codes for the lane")
    if not args.dev_codes and not model["model_eye_height_mv"] > 0:
        raise common.BenchError(f"the model finds no open eye ({model['model_eye_height_mv']:.1f} mV)")
    trims = {"tep": int(model["trim_ep"]), "tem": int(model["trim_em"]),
             "top": int(model["trim_op"]), "tom": int(model["trim_om"])}
    tap = int(model["tap_code"])
    for bus, code in trims.items():
        if not 0 <= code <= 63:
            raise common.BenchError(f"trim code {bus} = {code} is outside 0..63")
    centre = model["eye_centre_ps"] * 1e-12                   # after the bit's launch at the driver
    aperture = model["dev_aperture_ps"] * 1e-12 if args.dev_codes else param(params, "slicer_aperture")
    d_e, d_o = param(params, "ck_delay"), param(params, "ckb_delay")
    # the bench clock delay: midpoint of both halves' instants on the eye centre (mod one UI)
    target = T_DATA + centre
    delay = (target - (d_e + d_o) / 2 - aperture - CKI_EDGE / 2) % UI   # PULSE delay is the edge's start
    return {"params": params, "info": info, "model": model, "cpu": cpu, "trims": trims, "tap": tap,
            "centre": centre, "aperture": aperture, "d_e": d_e, "d_o": d_o, "delay": delay,
            "dev": bool(args.dev_codes)}


def transistor_lane(c, folder, cells, placed, nbits, skew_ps=0.0):
    """Step 3: the whole transistor lane on the trained codes, nbits of PRBS7, the bench clocks skew_ps
    after the placed phase (the DR-5 check, the phase scan), in folder. Returns (figures, missing):
    the lane's figures as the bench prints them and the figures it could not give."""
    params, info, model, cpu = placed["params"], placed["info"], placed["model"], dict(placed["cpu"])
    trims, tap, centre, aperture = placed["trims"], placed["tap"], placed["centre"], placed["aperture"]
    vdd = c["vdd"]
    delay = placed["delay"] + skew_ps * 1e-12
    say(f"[lane {c['name']}] 2/3 trained codes: trims ep {trims['tep']} em {trims['tem']} op {trims['top']} "
        f"om {trims['tom']}, tap {tap}; eye centre {centre * 1e12:.0f} ps after launch; clock buffer "
        f"{placed['d_e'] * 1e12:.1f} / {placed['d_o'] * 1e12:.1f} ps, aperture {aperture * 1e12:.1f} ps, "
        f"bench clock delay {delay * 1e12:.1f} ps ({skew_ps:+.0f} ps from the placed phase)")

    # 3. the transistor lane with the trained codes
    say(f"[lane {c['name']}] 3/3 lane run: {nbits} bits of PRBS7")
    folder.mkdir(parents=True, exist_ok=True)
    t0 = cpu_now()
    bits = stimulus.prbs7(nbits)
    tstop = T_DATA + centre + nbits * UI + 6e-9
    common.run_ngspice(lane_deck(c, cells, bits, delay, tap, trims, tstop, "lane"), folder, "lane")
    cpu["lane_cpu_s"] = cpu_now() - t0
    raw = rawfile.read_raw(folder / "lane.raw")
    t = raw["time"]
    if t[-1] < tstop * 0.999:
        raise common.BenchError(f"the lane run stopped at {t[-1]:.3e} s of {tstop:.3e}")
    vd = raw["v(xlane.sp)"] - raw["v(xlane.sn)"]
    cmv = (raw["v(xlane.sp)"] + raw["v(xlane.sn)"]) / 2

    # bits out, aligned with those sent
    rx, when = read_bits(t, raw, vdd)
    settle_t = T_DATA + centre + 24 * UI                     # CTLE, AC coupling and DFE settled
    keep = when > settle_t + 4e-9
    if not keep.any():
        raise common.BenchError("no bits were captured after settling")
    first = int(np.argmax(keep))
    # rx[j] holds sent bit j - lag: search the lag
    best = None
    for lag in range(-len(bits), len(rx)):
        idx = np.arange(first, len(rx)) - lag
        ok = (idx >= 24) & (idx < len(bits))
        if ok.sum() < 127:
            continue
        err = int(np.sum(rx[first:][ok] != np.asarray(bits)[idx[ok]]))
        if best is None or err < best[0] or (err == best[0] and ok.sum() > best[2]):
            best = (err, lag, int(ok.sum()))
    if best is None:
        raise common.BenchError("fewer than 127 bits could be compared")
    errors, lag, compared = best

    # sampling instants at the pins: even half on ck rising, odd half on ckb rising
    ck_r = rawfile.crossings(t, raw["v(xlane.ck)"], vdd / 2, True)
    ckb_r = rawfile.crossings(t, raw["v(xlane.ckb)"], vdd / 2, True)
    inst, halves = [], []
    for arr, h in ((ck_r, 0), (ckb_r, 1)):
        for te in arr:
            ts = te + aperture
            k = int(round((ts - T_DATA - centre) / UI))
            if settle_t < ts < T_DATA + centre + (nbits - 2) * UI and k >= 1:
                inst.append(ts)
                halves.append((h, k))
    inst = np.array(inst)
    ks = [k for _, k in halves]
    hs = np.array([h for h, _ in halves])
    deltas, heights = conditional_eye(t, vd, inst, bits, ks)
    i0 = int(np.argmin(np.abs(deltas)))
    height = heights[i0]
    width, mid = eye_width(deltas, heights)
    phase = {}
    for h, label in ((0, "even"), (1, "odd")):
        sel = hs == h
        _, phase[label] = eye_phase(t, vd, inst[sel], bits, [k for k, s in zip(ks, sel) if s])
    # h1 at the actual instants, fitted on the lane run
    kk = np.array(ks)
    s = 2 * np.asarray(bits, float) - 1
    A = np.stack([s[kk - j] for j in range(-1, 4)] + [np.ones(len(kk))], axis=1)
    sol, *_ = np.linalg.lstsq(A, np.interp(inst, t, vd), rcond=None)
    h1_lane = sol[2] * 1e3
    cm_inst = np.interp(inst, t, cmv)

    # energy over the compared span
    w0, w1 = settle_t, T_DATA + centre + (nbits - 2) * UI
    sel = (t >= w0) & (t <= w1)
    power = {}
    for sname in SUPPLIES:
        i = -raw[f"i(v{sname})"]                              # current out of the source into the lane
        power[sname] = vdd * _trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0])
    energy = sum(power.values()) * UI * 1e12               # J a bit, in pJ

    # DFE loop seen (the architecture, Critical timing) and the retime (DR-8, FC-1)
    tl = loop_times(t, raw, vdd, w0, w1)
    setup_w, hold_w = retime_windows(t, raw, vdd, w0, w1)
    # the CM at which the slicer tables were taken, at their sampling instants, as the characterisation
    # read it from its tables' run (DR-7)
    vcm_table = info.get("table_cm_v")

    eye_mv = height * 1e3
    figures = {
        "bit_errors": errors,
        "bits_compared": compared,
        "eye_height_mv": eye_mv,
        "eye_width_ui": width / UI,
        "energy_pj_per_bit": energy,
        "power_ctle_term_mw": power["vdda"] * 1e3,
        "power_slicers_mw": power["vdds"] * 1e3,
        "power_clkbuf_mw": power["vddc"] * 1e3,
        "power_div_deser_mw": power["vddd"] * 1e3,
        "phase_error_even_ui": abs(phase["even"]),
        "phase_error_odd_ui": abs(phase["odd"]),
        "t_loop_seen_ps": float(tl.max()) * 1e12 if len(tl) else float("nan"),
        "retime_setup_window_ps": setup_w * 1e12,
        "retime_hold_window_ps": hold_w * 1e12,
        "sp_cm_v": float(np.mean(cm_inst)),
        "sp_cm_dev_mv": float(np.max(np.abs(cm_inst - np.mean(cm_inst)))) * 1e3,
        "h1_lane_mv": h1_lane,
        "tap_code": tap,
        "aperture_ps": aperture * 1e12,
        "cki_delay_ps": delay * 1e12,
        "latency_bits": lag,
        "cpu_characterise_s": cpu["characterise_cpu_s"],
        "cpu_model_s": cpu["model_cpu_s"],
        "cpu_lane_s": cpu["lane_cpu_s"],
    }
    missing = []
    if "flop_setup" in info and "flop_hold" in info:
        figures["retime_setup_slack_ps"] = (setup_w - info["flop_setup"]) * 1e12
        figures["retime_hold_slack_ps"] = (hold_w - info["flop_hold"]) * 1e12
    else:
        missing.append("retime slack (the retime flop's own setup and hold from benches/slicer_timing.py)")
    if vcm_table is not None:
        figures["sp_cm_table_v"] = vcm_table
        figures["sp_cm_vs_table_mv"] = abs(float(np.mean(cm_inst)) - vcm_table) * 1e3
    else:
        missing.append("sp_cm_vs_table_mv (the CM at the slicer tables' sampling instants: the characterisation gave none)")
    for key in ("kick_diff", "kick_cm"):
        if key in params.items:
            figures[key + "_mv"] = param(params, key) * 1e3
        else:
            missing.append(key)
    if "vcm" in params.items:
        figures["sp_cm_sag_mv"] = (param(params, "vcm") - float(np.mean(cm_inst))) * 1e3
    if not placed["dev"]:
        figures["model_eye_error_pct"] = abs(model["model_eye_height_mv"] - eye_mv) / eye_mv * 100 if eye_mv > 0 \
            else float("inf")
        # the on-chip vertical margin (the logic's margined score) against half the transistor eye
        figures["margin_vs_eye"] = model["margin_mv"] / (eye_mv / 2) if eye_mv > 0 else float("inf")
    # the eye's traces, for the plot generator (benches/plot_eye.py); stays in the run folder
    span = np.arange(-UI, UI + 1e-12, 2e-12)
    np.savez_compressed(folder / "eye.npz", span=span, traces=np.array([np.interp(ti + span, t, vd) for ti in inst]),
                        bit=np.array([bits[k] for k in ks]), prev=np.array([bits[k - 1] for k in ks]),
                        half=hs, corner=c["name"], height_mv=height * 1e3, width_ui=width / UI, tap=tap)
    return figures, missing


if __name__ == "__main__":
    sys.exit(main())
