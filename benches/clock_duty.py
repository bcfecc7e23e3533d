#!/usr/bin/env python3
"""Bench clocks with a duty error and with cki/ckbi skew (the design review, LB-3; the architecture's
Budgets row "bench clocks"): the transistor lane at one corner (tt unless told) with the clock fixture's
duty and skew moved off nominal.

The characterisation and the model with the real logic run once (benches/lane.py, steps 1-2), with the
fixture at its nominal 50 % duty and 0 ps skew: the sampling phase is placed on nominal clocks, as the
system places it once, and the duty and skew are then errors the placement does not know (as DR-5's
50 ps). Then the whole transistor lane on the trained codes once a case, each in its own folder under
build/work/clock_duty/CORNER/:
  nominal  duty 50 %, skew 0 ps
  duty47   cki high 47 % of the period, ckbi its complement (53 %): the odd half's edge 30 ps early
  duty53   cki high 53 %, ckbi 47 %: the odd half's edge 30 ps late
  skew10   ckbi 10 ps after cki's complement: the odd half's edge 10 ps late
The duty and skew are set at the fixture's ideal sources; the fixture's stage and the clkbuf carry
them to the pins, and each run prints what reached the clkbuf's input and output.

Prints per case (`CASE.name = value`): bit_errors, bits_compared, phase_error_even_ui,
phase_error_odd_ui, eye_height_mv, eye_width_ui, retime slack, the clocks' duty, edges and odd-edge
offset at the clkbuf's input and output, cpu_lane_s; then cases_with_errors and cases_failed. The goal
is 0 errors in every case (the architecture's row); the phase errors are printed, their 0.05 UI goal
is the nominal phase's. Exits 0 when every case ran and made no error, 1 when a case made errors,
2 when a case failed to run or lost a figure.

CLI: python3 benches/clock_duty.py [--corner tt] [--jobs 1] [--bits 180]
Development script (make clock-duty), not a signoff bench.
"""
import argparse
import concurrent.futures
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import lane  # noqa: E402
import phase_scan  # noqa: E402

CASES = (("nominal", 0.50, 0.0), ("duty47", 0.47, 0.0), ("duty53", 0.53, 0.0), ("skew10", 0.50, 10e-12))
SHOWN = ("bit_errors", "bits_compared", "phase_error_even_ui", "phase_error_odd_ui", "eye_height_mv",
         "eye_width_ui", "retime_setup_slack_ps", "retime_hold_slack_ps",
         "clkbuf_in_duty_p_pct", "clkbuf_in_duty_n_pct", "clkbuf_in_edge_ps", "clkbuf_in_odd_edge_ps",
         "clkbuf_out_duty_p_pct", "clkbuf_out_duty_n_pct", "clkbuf_out_edge_ps", "clkbuf_out_odd_edge_ps",
         "cpu_lane_s")


def say(msg):
    print(msg, file=sys.stderr, flush=True)


def one_case(c, folder, cells, placed, nbits, case):
    """One transistor lane run with the fixture's duty and skew of case. Returns a row: name, figures
    (empty on failure), what failed or went missing."""
    name, duty, skew = case
    say(f"[clock duty {c['name']}] {name}: duty {duty * 100:.0f} %, ckbi skew {skew * 1e12:+.0f} ps: start")
    try:
        figures, missing = lane.transistor_lane(c, folder / name, cells, placed, nbits,
                                                clocks={"duty": duty, "ckb_skew": skew})
    except (common.BenchError, OSError) as e:
        say(f"[clock duty {c['name']}] {name}: failed: {e}")
        return {"name": name, "figures": {}, "failed": [str(e)]}
    lost = list(missing) + [k for k in SHOWN if k not in figures]
    say(f"[clock duty {c['name']}] {name}: {figures.get('bit_errors')} errors in {figures.get('bits_compared')}")
    return {"name": name, "figures": figures, "failed": lost}


def run_cases(c, folder, cells, placed, nbits, jobs):
    """Every case, at most jobs lane runs at a time; rows in the order of CASES."""
    if jobs <= 1:
        return [one_case(c, folder, cells, placed, nbits, k) for k in CASES]
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one_case, c, folder, cells, phase_scan.slim(placed), nbits, k) for k in CASES]
        return [f.result() for f in futures]


def verdict(rows):
    """(cases with errors, cases failed) and the exit code: 2 when any failed, else 1 when any erred."""
    failed = sum(1 for r in rows if r["failed"])
    erred = sum(1 for r in rows if not r["failed"] and r["figures"]["bit_errors"] > 0)
    return erred, failed, 2 if failed else (1 if erred else 0)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--jobs", type=int, default=1, help="lane runs at a time (one ngspice each)")
    ap.add_argument("--bits", type=int, default=180, help="PRBS7 bits sent a run (167..300)")
    args = ap.parse_args()
    try:
        c = common.corner(args.corner)
        if not 127 + 40 <= args.bits <= 300:
            raise common.BenchError("--bits must be 167..300")
        folder = common.workdir("clock_duty", c["name"])
        folder.mkdir(parents=True, exist_ok=True)
        wall0, cpu0 = time.time(), lane.cpu_now()
        cells, placed = phase_scan.train(c, folder)
        rows = run_cases(c, folder, cells, placed, args.bits, args.jobs)
    except (common.BenchError, OSError) as e:
        common.fail(str(e))
    t = placed["trims"]
    say(f"[clock duty {c['name']}] placed on nominal clocks: trims ep {t['tep']} em {t['tem']} op {t['top']} "
        f"om {t['tom']}, tap {placed['tap']}, bench clock delay {placed['delay'] * 1e12:.1f} ps, "
        f"fixture and buffer {placed['d_e'] * 1e12:.1f} / {placed['d_o'] * 1e12:.1f} ps, "
        f"aperture {placed['aperture'] * 1e12:.1f} ps")
    for r in rows:
        for k in SHOWN:
            if k in r["figures"]:
                phase_scan.show(f"{r['name']}.{k}", r["figures"][k])
        for what in r["failed"]:
            say(f"[clock duty {c['name']}] {r['name']}: missing or failed: {what}")
    erred, failed, code = verdict(rows)
    phase_scan.show("cases_with_errors", erred)
    phase_scan.show("cases_failed", failed)
    phase_scan.show("wall_s", time.time() - wall0)
    phase_scan.show("cpu_s", lane.cpu_now() - cpu0)
    return code


if __name__ == "__main__":
    sys.exit(main())
