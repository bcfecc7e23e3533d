#!/usr/bin/env python3
"""DP-6's sweep: the tap table and the trim's steps of the drawn pair over the 12 fixed mismatch
samples, and its 64-code trim scan against the model's per-bit weights (the design review of the
drawn slicer pair, DP-6 and its lesser findings; the architecture, Budgets: "tap and trim over
mismatch"). Development script (make dp6), not a signoff bench.

Per sample (seeds 1..12: signoff's draw for a row with samples = 12), at the corner (default ss),
in a process of its own whose benches take that sample's model header through $SIGNOFF_HEADER (the
route by which signoff hands a bench its sample; benches/common.py header):
  - the tap table at trims 32 (slicer_soft.tap_table, the slicer tap bench's reading): the
    largest and smallest step of h1 over codes 0..15;
  - each slicer's thresholds at TRIM_CODES (the other slicer at 32, tap 0; slicer_soft.run): the
    ends and every bit transition once, 2^b - 1 -> 2^b for b = 0..5. A bit's units are devices of
    their own, so the step from code k to k + 1 is the weight of k's lowest clear bit less the
    weights below it, whatever the bits above: these six transitions are the six steps the trim
    takes, and DNL = max |step / LSB - 1| over them with LSB = (thr(63) - thr(0)) / 63 (the
    64-code scan's definition, slicer_char.trim_stats). That the bits add is checked below at
    nominal devices; all 64 codes of both slicers in every sample would cost about two and a
    half times as much (128 readings against 24; run record "DP-6: tap and trim over mismatch").
Then at tt with nominal devices (--nominal-corner): each slicer's thresholds at all 64 codes and
the per-bit weights as the characterisation reads them (characterise.py: trim_points, trim_from);
the model's threshold at each code, thr0 plus the set bits' weights, against the scan, in the
scan's LSB (design goal: within 0.25 LSB).
Every reading is the soft readings' (design note "Characterisation: soft readings of the slicer"),
the pair driven at the CTLE's output CM through its output resistance (slicer_offset.
operating_point: one CTLE instance at two operating points, so a sample's own mismatch cancels).
Code 32 at tap 0 is read in both the tap table and the trim run, and the weights run's codes again
in the scan: reread_mv, the readings' repeatability, bounds what a step or a disagreement means.
Every run simulates one netlist, the cells' with the drawn pair's extraction, frozen in the run
folder at the start (cells.spice).

Prints a line per sample and the summary; progress on stderr. Exit 0 when every figure was read
and every goal met, 1 when a goal is missed, 2 when a sample or the scan could not be read.
    python3 benches/mismatch_sweep.py [--corner ss] [--seeds 1-12] [--jobs 2] [--out FOLDER]
"""
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import common  # noqa: E402
import slicer_char  # noqa: E402
import slicer_offset  # noqa: E402
import slicer_soft  # noqa: E402

TRIM_CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63)   # the ends and each 2^b - 1 -> 2^b
TRANSITIONS = [(2 ** b - 1, 2 ** b) for b in range(6)]
LSB_GUESS = 2.0           # mV a trim code: first guesses only
UP, DOWN = 62.0, -64.0    # mV from the code-32 threshold to codes 63 and 0: first guesses only
STEP_GOAL = 12.0          # mV: largest tap step, every sample (the architecture, Budgets)
DNL_GOAL = 0.5            # LSB: the trim's DNL, every sample, below this
AGREE_GOAL = 0.25         # LSB: the model's per-bit weights against the 64-code scan


def trim_points(vp0, vm0, codes):
    """Each slicer at the codes (the other at 32, tap 0), guessed from its threshold at 32 (mV)."""
    pts = []
    for sel, at32 in ((1, vp0), (0, vm0)):
        for k in codes:
            g = at32 + (UP if k == 63 else DOWN if k == 0 else LSB_GUESS * (k - 32))
            pts.append(slicer_soft.point(sel, trimp=k if sel else 32, trimm=32 if sel else k, guess=g))
    return pts


def read_trims(c, netlist, folder, vcm, rsrc, vp0, vm0, codes, name):
    """{"P": {code: thr}, "M": {...}} in mV: the ends first, the other codes guessed between them."""
    pts = trim_points(vp0, vm0, codes)
    for p in pts:
        code = p["trimp"] if p["sel"] else p["trimm"]
        p["later"] = code not in (0, 32, 63)

    def guide(thr, pts):
        ends = {}
        for p, x in zip(pts, thr):
            if not p.get("later"):
                ends[(p["sel"], p["trimp"] if p["sel"] else p["trimm"])] = x
        for p in pts:
            if p.get("later"):
                k = p["trimp"] if p["sel"] else p["trimm"]
                lo, hi = ends[(p["sel"], 0)], ends[(p["sel"], 63)]
                p["guess"] = lo + (hi - lo) * k / 63
    cal = slicer_soft.point(1, guess=vp0)
    thr, _ = slicer_soft.run(c, pts, netlist, folder, name, vcm, rsrc, guide=guide, cal=cal)
    out = {"P": {}, "M": {}}
    for p, x in zip(pts, thr):
        out["P" if p["sel"] else "M"][p["trimp"] if p["sel"] else p["trimm"]] = x
    return out


def dnl(thr):
    """(LSB mV, DNL in LSB, {transition: step in LSB}) from thresholds at TRIM_CODES or more."""
    lsb = (thr[63] - thr[0]) / 63
    steps = {(a, b): (thr[b] - thr[a]) / lsb for a, b in TRANSITIONS}
    return lsb, max(abs(s - 1) for s in steps.values()), steps


def one_sample(c, folder):
    """Tap steps and trim DNL of the sample in force (the header in $SIGNOFF_HEADER): figure lines."""
    netlist = common.cells_netlist()
    vcm, rsrc = slicer_offset.operating_point(c, common.header(c), netlist, folder)
    h1, vp, vm, _ = slicer_soft.tap_table(c, netlist, folder, vcm, rsrc)
    steps = [h1[k + 1] - h1[k] for k in range(15)]
    print(f"h1_mv = {' '.join(f'{x:.2f}' for x in h1)}")
    print(f"thr32_p_mv = {vp[0]:.3f}")
    print(f"thr32_m_mv = {vm[0]:.3f}")
    print(f"tap_step_max_mv = {max(steps):.3f}")
    print(f"tap_step_min_mv = {min(steps):.3f}")
    trims = read_trims(c, netlist, folder, vcm, rsrc, vp[0], vm[0], TRIM_CODES, "trim")
    for side in "PM":
        lsb, d, st = dnl(trims[side])
        s = side.lower()
        print(f"trim_lsb_{s}_mv = {lsb:.4f}")
        print(f"trim_dnl_{s}_lsb = {d:.4f}")
        print(f"trim_steps_{s}_lsb = " + " ".join(f"{st[t]:.3f}" for t in TRANSITIONS))
        print(f"trim_thr_{s}_mv = " + " ".join(f"{k}:{trims[side][k]:.3f}" for k in TRIM_CODES))
    # code 32, tap 0 is read twice (tap table and trim run): the readings' repeatability here
    print(f"reread_mv = {max(abs(trims['P'][32] - vp[0]), abs(trims['M'][32] - vm[0])):.3f}")


def nominal(c, folder):
    """The 64-code scan of both slicers against the characterisation's per-bit weights (nominal devices)."""
    netlist = common.cells_netlist()
    vcm, rsrc = slicer_offset.operating_point(c, common.header(c), netlist, folder)
    thr, _ = slicer_soft.run(c, characterise.trim_points(), netlist, folder, "weights", vcm, rsrc)
    model = characterise.trim_from(thr)
    guess = {s: (lambda k, s=s: model[s][0] + sum(w for b, w in enumerate(model[s][1]) if (k >> b) & 1)) for s in "PM"}
    scan = read_trims(c, netlist, folder, vcm, rsrc, guess["P"](32), guess["M"](32), range(64), "scan")
    worst = 0.0
    for side in "PM":
        s = side.lower()
        st = slicer_char.trim_stats([scan[side][k] for k in range(64)])
        diff = [(guess[side](k) - scan[side][k]) / st["lsb"] for k in range(64)]
        k = max(range(64), key=lambda k: abs(diff[k]))
        worst = max(worst, abs(diff[k]))
        print(f"weights_{s}_mv = {model[side][0]:.3f} " + " ".join(f"{w:.3f}" for w in model[side][1]))
        print(f"scan_{s}_mv = " + " ".join(f"{scan[side][k]:.3f}" for k in range(64)))
        print(f"scan_lsb_{s}_mv = {st['lsb']:.4f}")
        print(f"scan_dnl_{s}_lsb = {st['dnl_max_lsb']:.4f}")
        print(f"scan_dnl_transitions_{s}_lsb = {dnl(scan[side])[1]:.4f}")     # what a sample's reading gives
        fit = [st["thr0_fit"] + sum(w for b, w in enumerate(st["w"]) if (k >> b) & 1) for k in range(64)]
        print(f"scan_fit_{s}_mv = {st['thr0_fit']:.3f} " + " ".join(f"{w:.3f}" for w in st["w"]))
        print(f"scan_fit_resid_{s}_lsb = {max(abs(fit[k] - scan[side][k]) for k in range(64)) / st['lsb']:.4f}")
        print(f"scan_monotonic_{s} = {int(st['monotonic'])}")
        print(f"model_vs_scan_{s}_lsb = {diff[k]:.4f}")
        print(f"model_vs_scan_{s}_code = {k}")
    print(f"model_vs_scan_max_lsb = {worst:.4f}")
    # the weights run's codes read again in the scan: the readings' repeatability here
    again = [abs(x - scan[side][k]) for i, side in enumerate("PM")
             for k, x in zip(characterise.TRIM_CODES, thr[i * len(characterise.TRIM_CODES):])]
    print(f"reread_mv = {max(again):.3f}")


# ----------------------------------------------------------------------------------------------
# the sweep: one process a sample (its header), at most --jobs at once
# ----------------------------------------------------------------------------------------------

def job(corner_name, seed, folder, cells):
    """Run one sample (seed) or the nominal scan (seed None) in a child process: (figures, error,
    wall s, CPU s of the child and its ngspice runs)."""
    folder.mkdir(parents=True, exist_ok=True)
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["SIGNOFF_NETLIST"] = str(cells)      # every run on the netlist frozen at the start
    cmd = [sys.executable, __file__, "--child", "--corner", corner_name, "--out", str(folder)]
    if seed is not None:
        (folder / "header.spice").write_text(common.header(common.corner(corner_name), seed=seed))
        env.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_CORNER=corner_name)
    else:
        cmd.append("--nominal")
    t0 = time.time()
    with open(folder / "figures.txt", "w") as out, open(folder / "run.log", "w") as err:
        child = subprocess.Popen(cmd, env=env, stdout=out, stderr=err)
        _, status, usage = os.wait4(child.pid, 0)
    rc = os.waitstatus_to_exitcode(status)
    text = (folder / "figures.txt").read_text()
    figs = {m.group(1): m.group(2) for m in re.finditer(r"^(\w+) = (.*)$", text, re.M)}
    error = None
    if rc != 0:
        tail = (folder / "run.log").read_text(errors="replace").strip().splitlines()[-1:] or ["(no output)"]
        error = f"exit {rc}: {tail[0]}"
    return figs, error, time.time() - t0, usage.ru_utime + usage.ru_stime


def seeds_arg(text):
    if text == "none":
        return []
    out = []
    for part in text.split(","):
        a, _, b = part.partition("-")
        out += list(range(int(a), int(b or a) + 1))
    return out


def report(corner_name, results, nom):
    """Print the table and the summary; return the exit code."""
    code = 0
    print(f"corner = {corner_name}, samples: {len(results)}")
    print("seed  tap step max / min mV  trim DNL P / M LSB  LSB P / M mV  thr at 32 P / M mV  reread mV  CPU s  result")
    for seed, (figs, error, wall, cpu) in results:
        if error:
            print(f"{seed:4d}  not read ({error}); CPU {cpu:.0f} s")
            code = 2
            continue
        f = {k: float(v) for k, v in figs.items() if re.fullmatch(r"[-+0-9.eE]+", v)}
        miss = []
        if f["tap_step_max_mv"] > STEP_GOAL:
            miss.append(f"tap step > {STEP_GOAL:g} mV")
        if max(f["trim_dnl_p_lsb"], f["trim_dnl_m_lsb"]) >= DNL_GOAL:
            miss.append(f"DNL >= {DNL_GOAL:g} LSB")
        code = max(code, 1 if miss else 0)
        print(f"{seed:4d}  {f['tap_step_max_mv']:6.2f} / {f['tap_step_min_mv']:6.2f}       "
              f"{f['trim_dnl_p_lsb']:5.2f} / {f['trim_dnl_m_lsb']:5.2f}       {f['trim_lsb_p_mv']:.3f} / {f['trim_lsb_m_mv']:.3f}"
              f"   {f['thr32_p_mv']:+7.2f} / {f['thr32_m_mv']:+7.2f}     {f['reread_mv']:6.2f}  {cpu:5.0f}  {'missed: ' + ', '.join(miss) if miss else 'met'}")
    read = [(s, {k: float(v) for k, v in r[0].items() if re.fullmatch(r"[-+0-9.eE]+", v)}) for s, r in results if not r[1]]
    if read:
        print(f"worst.tap_step_max_mv = {max(f['tap_step_max_mv'] for _, f in read):.3f}")
        print(f"worst.tap_step_min_mv = {min(f['tap_step_min_mv'] for _, f in read):.3f}")
        print(f"worst.trim_dnl_lsb = {max(max(f['trim_dnl_p_lsb'], f['trim_dnl_m_lsb']) for _, f in read):.4f}")
        print(f"worst.reread_mv = {max(f['reread_mv'] for _, f in read):.3f}")
    print(f"samples_read = {len(read)} of {len(results)}")
    if nom is not None:
        figs, error, wall, cpu = nom
        if error:
            print(f"nominal scan: not read ({error}); CPU {cpu:.0f} s")
            code = 2
        else:
            for key in ("scan_lsb_p_mv", "scan_lsb_m_mv", "scan_dnl_p_lsb", "scan_dnl_m_lsb", "scan_dnl_transitions_p_lsb",
                        "scan_dnl_transitions_m_lsb", "scan_fit_resid_p_lsb", "scan_fit_resid_m_lsb", "model_vs_scan_p_lsb",
                        "model_vs_scan_p_code", "model_vs_scan_m_lsb", "model_vs_scan_m_code", "model_vs_scan_max_lsb",
                        "reread_mv"):
                print(f"nominal.{key} = {figs[key]}")
            ok = float(figs["model_vs_scan_max_lsb"]) <= AGREE_GOAL
            print(f"nominal.model_vs_scan: {'met' if ok else 'missed'} (goal within {AGREE_GOAL:g} LSB)")
            code = max(code, 0 if ok else 1)
    return code


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="ss", help="corner of the samples (default ss)")
    ap.add_argument("--seeds", default="1-12", help="mismatch seeds, e.g. 1-12 or 3,5 ('none': left out)")
    ap.add_argument("--nominal-corner", default="tt", help="corner of the 64-code scan ('none': left out)")
    ap.add_argument("--jobs", type=int, default=2, help="samples at once (one ngspice thread each)")
    ap.add_argument("--out", default=None, help="run folder (default build/work/mismatch_sweep/CORNER)")
    ap.add_argument("--child", action="store_true", help=argparse.SUPPRESS)
    ap.add_argument("--nominal", action="store_true", help=argparse.SUPPRESS)
    args = ap.parse_args()
    try:
        c = common.corner(args.corner)
        if args.child:
            t0 = characterise.cpu_now()
            (nominal if args.nominal else one_sample)(c, Path(args.out))
            print(f"cpu_s = {characterise.cpu_now() - t0:.1f}")
            return 0
        if args.nominal_corner != "none":
            common.corner(args.nominal_corner)
    except common.BenchError as e:
        common.fail(str(e))
    top = Path(args.out) if args.out else common.workdir("mismatch_sweep", c["name"])
    tasks = [(s, args.corner, s, top / f"seed{s}") for s in seeds_arg(args.seeds)]
    if args.nominal_corner != "none":
        tasks.append(("nominal", args.nominal_corner, None, top / f"nominal_{args.nominal_corner}"))
    t0, cpu0 = time.time(), characterise.cpu_now()
    top.mkdir(parents=True, exist_ok=True)
    cells = top / "cells.spice"
    try:
        cells.write_text(common.cells_netlist())
    except common.BenchError as e:
        common.fail(str(e))

    def run(task):
        tag, corner_name, seed, folder = task
        figs, error, wall, cpu = job(corner_name, seed, folder, cells)
        print(f"{tag}: {'error ' + error if error else 'read'} in {wall:.0f} s wall, {cpu:.0f} CPU s",
              file=sys.stderr, flush=True)
        return tag, (figs, error, wall, cpu)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        done = list(pool.map(run, tasks))
    results = [(t, r) for t, r in done if t != "nominal"]
    nom = next((r for t, r in done if t == "nominal"), None)
    code = report(args.corner, results, nom)
    print(f"sweep_wall_s = {time.time() - t0:.0f}")
    print(f"sweep_cpu_s = {characterise.cpu_now() - cpu0:.0f}")
    return code


if __name__ == "__main__":
    sys.exit(main())
