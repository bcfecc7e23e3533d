#!/usr/bin/env python3
"""Phase margin scan: the transistor lane with its sampling clocks moved off the placed phase.

At one corner: the characterisation and the model with the real logic once (benches/lane.py, steps
1-2: trained codes, eye centre, aperture, clock buffer delays and the placed bench clock delay), then
the whole transistor lane on those codes once for each offset of the bench clocks from the placed
phase (as DR-5's check adds 50 ps), at most --jobs lane runs at a time, each in its own folder under
build/work/phase_scan/CORNER/. The eye is read at each half's actual instant, which moves with the
clocks, so the height printed at an offset is the eye where the slicers then sample.

Prints per offset (`skewNNN.name = value`, NNN the offset in ps with its sign): bit_errors,
bits_compared, eye_height_mv, eye_width_ui (the eye against the trained thresholds, the
architecture's Eye definition), eye_open_from_ps, eye_open_to_ps (its open span about the run's own
instants), subeye_prev0_mv, subeye_prev1_mv (the sub-eye openings, no threshold), phase_error_even_ui,
phase_error_odd_ui, t_loop_seen_ps, retime_setup_slack_ps, retime_hold_slack_ps, cpu_lane_s; then the
offsets about the placed phase over which every run had no error and an eye of at least the row's
80 mV (error_free_from_ps, ...), and LB-2's check: the first erring offset on each side
(first_error_early_ps, first_error_late_ps; nan when none), the placed run's open span
(placed_open_from_ps, placed_open_to_ps), the erring offsets that lie inside it
(erring_inside_placed_span) and the erring runs whose own eye reads open (erring_read_open), both 0
when the eye reads closed wherever the lane errs; writes
scan.txt in the run folder and, with --plot, a PNG of errors and eye height against the offset that
names the run. A report, not a gate: exits 0 when every offset gave its figures, 2 when any lane run
failed, gave no figures or missed one (the figures of the others printed all the same).

CLI: python3 benches/phase_scan.py --corner ss [--from -200] [--to 200] [--step 50] [--jobs 3]
                                    [--bits 180] [--plot docs/img/phase_scan_ss.png] [--label TEXT]
Development script (make phase-scan), not a signoff bench.
"""
import argparse
import concurrent.futures
import datetime
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import lane  # noqa: E402

EYE_FLOOR_MV = 80.0     # the specification's eye height row
SHOWN = ("bit_errors", "bits_compared", "eye_height_mv", "eye_width_ui", "eye_open_from_ps", "eye_open_to_ps",
         "subeye_prev0_mv", "subeye_prev1_mv", "phase_error_even_ui", "phase_error_odd_ui", "t_loop_seen_ps",
         "retime_setup_slack_ps", "retime_hold_slack_ps", "cpu_lane_s")


def say(msg):
    print(msg, file=sys.stderr, flush=True)


def offsets(lo, hi, step):
    """The offsets (ps) from lo to hi in steps of step, both ends included; the placed phase (0) must be
    one of them, so that the scan has its reference run. Each must stay under half a UI: the lane bench
    gives each instant the bit whose centre is nearest, which is ambiguous half a UI off."""
    if step <= 0 or lo > hi:
        raise common.BenchError(f"no offsets from {lo} to {hi} ps in steps of {step} ps")
    half_ui_ps = round(lane.UI / 2 * 1e12, 6)
    if max(abs(lo), abs(hi)) >= half_ui_ps:
        raise common.BenchError(f"offsets must stay under half a UI ({half_ui_ps:.0f} ps)")
    n = round((hi - lo) / step)
    if abs(lo + n * step - hi) > 1e-6:
        raise common.BenchError(f"{hi} ps is not {lo} ps plus whole steps of {step} ps")
    found = [lo + k * step for k in range(n + 1)]
    if not any(abs(x) < 1e-6 for x in found):
        raise common.BenchError("the offsets must include 0 (the placed phase)")
    return [0.0 if abs(x) < 1e-6 else float(x) for x in found]


def tag(skew):
    """The figure prefix of one offset: skew-150, skew+000, skew+050."""
    return f"skew{skew:+04.0f}"


def train(c, folder):
    """The characterisation and the model with the real logic, once: lane.train_and_place."""
    cells = lane.transistor_cells()
    args = argparse.Namespace(dev_codes=None)
    return cells, lane.train_and_place(c, folder, cells, args)


def one_offset(c, folder, cells, placed, nbits, skew):
    """One transistor lane run at skew ps from the placed phase. Returns a row: skew, figures (empty on
    failure), what failed or went missing (empty when the run gave every figure)."""
    say(f"[phase scan {c['name']}] lane at {skew:+.0f} ps: start")
    try:
        figures, missing = lane.transistor_lane(c, folder / tag(skew), cells, placed, nbits, skew)
    except (common.BenchError, OSError) as e:
        say(f"[phase scan {c['name']}] lane at {skew:+.0f} ps: failed: {e}")
        return {"skew": skew, "figures": {}, "failed": [str(e)]}
    lost = list(missing) + [k for k in SHOWN if k not in figures]
    say(f"[phase scan {c['name']}] lane at {skew:+.0f} ps: {figures.get('bit_errors')} errors, "
        f"eye {figures.get('eye_height_mv', float('nan')):.1f} mV")
    return {"skew": skew, "figures": figures, "failed": lost}


def slim(placed):
    """What a lane run takes from the training, for a worker process: the characterisation's info
    reduced to the retime flop's setup and hold and the CM at the slicer tables' instants (DR-7; the
    rest holds fits that need not travel)."""
    info = {k: placed["info"][k] for k in ("flop_setup", "flop_hold", "table_cm_v") if k in placed["info"]}
    return dict(placed, info=info)


def scan(c, folder, cells, placed, nbits, skews, jobs):
    """Every offset, at most jobs lane runs at a time (one process each; jobs 1 runs them here in turn).
    Rows in the order of skews."""
    if jobs <= 1:
        return [one_offset(c, folder, cells, placed, nbits, s) for s in skews]
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one_offset, c, folder, cells, slim(placed), nbits, s) for s in skews]
        return [f.result() for f in futures]


def clean(row):
    """A run that gave its figures, no error and an eye of at least the row's floor."""
    f = row["figures"]
    return not row["failed"] and f["bit_errors"] == 0 and f["eye_height_mv"] >= EYE_FLOOR_MV


def span_about_zero(rows, good):
    """The contiguous run of offsets about 0 for which good(row) holds: (from, to) in ps, or None when
    it fails at the placed phase itself."""
    rows = sorted(rows, key=lambda r: r["skew"])
    i0 = next(i for i, r in enumerate(rows) if r["skew"] == 0)
    if not good(rows[i0]):
        return None
    lo = hi = i0
    while lo > 0 and good(rows[lo - 1]):
        lo -= 1
    while hi < len(rows) - 1 and good(rows[hi + 1]):
        hi += 1
    return rows[lo]["skew"], rows[hi]["skew"]


def summary(rows):
    """Summary figures: the span of offsets with no error, and with no error and an eye >= 80 mV."""
    out = {}
    no_error = span_about_zero(rows, lambda r: not r["failed"] and r["figures"]["bit_errors"] == 0)
    both = span_about_zero(rows, clean)
    for name, span in (("error_free", no_error), ("error_free_eye80", both)):
        out[f"{name}_from_ps"] = span[0] if span else float("nan")
        out[f"{name}_to_ps"] = span[1] if span else float("nan")
    out["offsets_failed"] = sum(1 for r in rows if r["failed"])
    out.update(lb2_check(rows))
    return out


def lb2_check(rows):
    """LB-2's check on the scan: where the lane errs its eye must read closed. The first erring
    offset on each side of the placed phase, the placed run's open span about its instants (an
    offset of the clocks moves the instants by as much), the erring offsets inside that span, and
    the erring runs whose own eye (at their own instants) reads open."""
    done = [r for r in sorted(rows, key=lambda r: r["skew"]) if not r["failed"]]
    erring = [r for r in done if r["figures"]["bit_errors"] > 0]
    early = [r["skew"] for r in erring if r["skew"] < 0]
    late = [r["skew"] for r in erring if r["skew"] > 0]
    placed = next((r for r in done if r["skew"] == 0), None)
    lo = placed["figures"]["eye_open_from_ps"] if placed else float("nan")
    hi = placed["figures"]["eye_open_to_ps"] if placed else float("nan")
    inside = [r for r in erring if lo <= r["skew"] <= hi]           # False against nan: a closed
    return {"first_error_early_ps": max(early) if early else float("nan"),   # placed eye is no span
            "first_error_late_ps": min(late) if late else float("nan"),
            "placed_open_from_ps": lo, "placed_open_to_ps": hi,
            "erring_inside_placed_span": len(inside) if placed else float("nan"),
            "erring_read_open": sum(1 for r in erring if r["figures"]["eye_height_mv"] > 0)}


def table(rows, placed):
    """scan.txt: one line an offset, then the placed phase's codes."""
    lines = ["# offset_ps " + " ".join(SHOWN)]
    for r in sorted(rows, key=lambda r: r["skew"]):
        f = r["figures"]
        cells = [f"{f[k]:.6g}" if k in f else "missing" for k in SHOWN]
        lines.append(f"{r['skew']:+.0f} " + " ".join(cells) + ("  # failed: " + "; ".join(r["failed"]) if r["failed"] else ""))
    t = placed["trims"]
    lines.append(f"# trims ep {t['tep']} em {t['tem']} op {t['top']} om {t['tom']}, tap {placed['tap']}, "
                 f"placed bench clock delay {placed['delay'] * 1e12:.1f} ps, aperture {placed['aperture'] * 1e12:.1f} ps")
    return "\n".join(lines) + "\n"


def run_label(c):
    """The run that made the plot: the command, the time (UTC) and the commit, with working changes."""
    def git(*a):
        done = subprocess.run(["git", *a], cwd=common.ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else "unknown"
    dirty = " with working changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"benches/phase_scan.py --corner {c['name']}, {when}, commit {git('rev-parse', '--short', 'HEAD')}{dirty}"


def plot(rows, out, title):
    """Eye height against the trained thresholds and the least sub-eye opening (no threshold), and bit
    errors, against the offset (one panel each); the row's 80 mV and the placed run's open span marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = [r for r in sorted(rows, key=lambda r: r["skew"]) if not r["failed"]]
    x = [r["skew"] for r in rows]
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, height_ratios=(2, 1))
    ax1.plot(x, [r["figures"]["eye_height_mv"] for r in rows], "o-", color="tab:blue",
             label="eye against the trained thresholds")
    ax1.plot(x, [min(r["figures"]["subeye_prev0_mv"], r["figures"]["subeye_prev1_mv"]) for r in rows], "s:",
             color="tab:gray", ms=3, label="least sub-eye opening (no threshold)")
    ax1.axhline(EYE_FLOOR_MV, color="tab:red", lw=0.8, ls="--", label="row: at least 80 mV")
    ax1.axhline(0, color="k", lw=0.5)
    placed = next((r for r in rows if r["skew"] == 0), None)
    if placed and placed["figures"]["eye_open_to_ps"] > placed["figures"]["eye_open_from_ps"]:
        ax1.axvspan(max(placed["figures"]["eye_open_from_ps"], min(x) - 25),
                    min(placed["figures"]["eye_open_to_ps"], max(x) + 25), color="tab:green", alpha=0.12,
                    label="placed run's open span")
    ax1.set_ylabel("at the instants (mV)")
    ax1.legend(fontsize=7, loc="lower center")
    ax1.grid(alpha=0.3)
    ax2.bar(x, [r["figures"]["bit_errors"] for r in rows], width=20, color="tab:red")
    for xi, r in zip(x, rows):
        ax2.annotate(f"{r['figures']['bit_errors']}/{r['figures']['bits_compared']}", (xi, 0), fontsize=6,
                     ha="center", va="bottom", xytext=(0, 2), textcoords="offset points")
    ax2.set_ylabel("bit errors")
    ax2.set_xlabel("bench clocks' offset from the placed phase (ps; 50 ps = 0.1 UI)")
    ax2.grid(alpha=0.3)
    fig.suptitle(title, fontsize=7)
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=90)
    plt.close(fig)


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="ss")
    ap.add_argument("--from", dest="lo", type=float, default=-200.0, help="first offset (ps)")
    ap.add_argument("--to", dest="hi", type=float, default=200.0, help="last offset (ps)")
    ap.add_argument("--step", type=float, default=50.0, help="offset step (ps)")
    ap.add_argument("--jobs", type=int, default=3, help="lane runs at a time (one ngspice each)")
    ap.add_argument("--bits", type=int, default=180, help="PRBS7 bits sent a run (167..300)")
    ap.add_argument("--plot", default=None, help="write the PNG here")
    ap.add_argument("--label", default=None, help="the run named on the plot (default: command, time, commit)")
    args = ap.parse_args()
    try:
        c = common.corner(args.corner)
        skews = offsets(args.lo, args.hi, args.step)
        if not 127 + 40 <= args.bits <= 300:
            raise common.BenchError("--bits must be 167..300")
        folder = common.workdir("phase_scan", c["name"])
        folder.mkdir(parents=True, exist_ok=True)
        wall0, cpu0 = time.time(), lane.cpu_now()
        cells, placed = train(c, folder)
        rows = scan(c, folder, cells, placed, args.bits, skews, args.jobs)
    except (common.BenchError, OSError) as e:
        common.fail(str(e))
    for r in rows:
        for k in SHOWN:
            if k in r["figures"]:
                show(f"{tag(r['skew'])}.{k}", r["figures"][k])
        for why in r["failed"]:
            print(f"error: offset {r['skew']:+.0f} ps: {why}", file=sys.stderr)
    for k, v in summary(rows).items():
        show(k, v)
    show("cpu_characterise_s", placed["cpu"]["characterise_cpu_s"])
    show("cpu_model_s", placed["cpu"]["model_cpu_s"])
    show("cpu_lanes_s", sum(r["figures"].get("cpu_lane_s", 0.0) for r in rows))
    show("cpu_all_s", lane.cpu_now() - cpu0)
    show("wall_s", time.time() - wall0)
    (folder / "scan.txt").write_text(table(rows, placed))
    if args.plot:
        plot(rows, args.plot, "rx2g phase margin scan, transistor lane at " + c["name"] + "\n" + (args.label or run_label(c)))
        say(f"[phase scan {c['name']}] plot: {args.plot}")
    return 2 if any(r["failed"] for r in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
