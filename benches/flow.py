"""The flow bench (command bench `flow`, no corners): rx_core through the kit's stock OpenROAD flow
(flow/run.sh into build/flow), then its figures, each parsed from the flow's own reports:

  route_violations  the detailed router's violations at its end: the entries of its DRC report
                    (5_route_drc.rpt), which must agree with the last count in its log
  setup_slack_ns    worst setup slack (recovery included) of the routed, extracted design over the
                    slow and fast Liberty corners, each timed alone (flow/sta_corner.tcl:
                    6_rx_slack_slow.rpt, 6_rx_slack_fast.rpt), and each corner's own figure
  hold_slack_ns     the same for hold (removal included)

and, printed but judged by no row: the worst setup and hold slack of the flow's own final report
(6_finish.rpt), whose session loads both corners at once and so mixes them on the word clock
('signoff help closing'), and the cell count and area (every instance but the fillers). A missing
report or section, an unparsed line or two reports that disagree ends the bench with a message and
a non-zero exit, before any figure.

    python3 benches/flow.py              run the flow, then read it
    python3 benches/flow.py --no-run     read the reports of the last run (development)
    python3 benches/flow.py --no-run --reports DIR --logs DIR    read another folder's (tests)
"""
import argparse
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

ROOT = common.ROOT
WORK = ROOT / "build/flow"
SUB = "ihp-sg13g2/rx_core/base"
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise common.BenchError(f"flow report {path} is missing")
    return path.read_text()


def route_violations(drc_text, log_text):
    """Violations at the end of detailed routing: the DRC report's entries, which must equal the
    log's last 'Number of violations = N'. Every non-blank line of the report must belong to an
    entry ('violation type:' followed by its 'srcs:' and 'bbox' lines)."""
    entries = 0
    for n, line in enumerate(drc_text.splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        if s.startswith("violation type:"):
            entries += 1
        elif entries and (s.startswith("srcs:") or s.startswith("bbox") or s.startswith("congestion")):
            continue
        else:
            raise common.BenchError(f"5_route_drc.rpt line {n} not understood: {s[:80]}")
    counts = []
    for line in log_text.splitlines():
        if "DRT-0199" in line:
            m = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line.strip())
            if not m:
                raise common.BenchError(f"the router's log line not understood: {line.strip()[:80]}")
            counts.append(m.group(1))
    if not counts:
        raise common.BenchError("the detailed router's log has no 'Number of violations' line")
    if "[INFO DRT-0180] Post processing." not in log_text:
        raise common.BenchError("the detailed router's log does not reach its post processing")
    if int(counts[-1]) != entries:
        raise common.BenchError(f"the router's log ends at {counts[-1]} violations, its DRC report "
                                f"lists {entries}")
    return entries


def section(text, title, name):
    """The lines of one '==== / title / ----' section of an ORFS report."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.strip() == title and i + 1 < len(lines) and lines[i + 1].startswith("-----"):
            body = []
            for rest in lines[i + 2:]:
                if rest.startswith("====="):
                    break
                body.append(rest)
            return body
    raise common.BenchError(f"{name} has no section '{title}'")


def finish_slacks(text):
    """6_finish.rpt: its worst setup slack (report_worst_slack, over both corners) and the worst
    slack of its min-path section (one path a group, over both corners)."""
    body = [l.strip() for l in section(text, "finish report_worst_slack", "6_finish.rpt") if l.strip()]
    if len(body) != 1:
        raise common.BenchError(f"6_finish.rpt report_worst_slack: {len(body)} lines, not one")
    m = re.fullmatch(r"worst slack max " + NUMBER, body[0])
    if not m:
        raise common.BenchError(f"6_finish.rpt report_worst_slack not understood: {body[0]}")
    setup = float(m.group(1))
    slacks = []
    for line in section(text, "finish report_checks -path_delay min", "6_finish.rpt"):
        if "slack" in line:
            m = re.fullmatch(NUMBER + r"\s+slack \((MET|VIOLATED)\)", line.strip())
            if not m:
                raise common.BenchError(f"6_finish.rpt min-path slack not understood: {line.strip()}")
            slacks.append(float(m.group(1)))
    if not slacks:
        raise common.BenchError("6_finish.rpt min-path section has no slack line")
    return setup, min(slacks)


CORNER_LINE = re.compile(r"(setup|hold|cells|area_um2) " + NUMBER)


def corner_report(text, corner):
    """6_rx_slack_CORNER.rpt (flow/sta_corner.tcl, the corner alone): 'setup NS', 'hold NS',
    'cells N' and 'area_um2 A', once each; '#' lines are comments."""
    name = f"6_rx_slack_{corner}.rpt"
    found = {}
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = CORNER_LINE.fullmatch(s)
        if not m:
            raise common.BenchError(f"{name} line {n} not understood: {s[:80]}")
        if m.group(1) in found:
            raise common.BenchError(f"{name} gives '{m.group(1)}' twice")
        found[m.group(1)] = float(m.group(2))
    missing = [k for k in ("setup", "hold", "cells", "area_um2") if k not in found]
    if missing:
        raise common.BenchError(f"{name} has no line for {', '.join(missing)}")
    return found


def figures(reports, logs):
    """The bench's figures from one run's report and log folders."""
    reports, logs = Path(reports), Path(logs)
    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    slow = corner_report(read(reports / "6_rx_slack_slow.rpt"), "slow")
    fast = corner_report(read(reports / "6_rx_slack_fast.rpt"), "fast")
    if slow["cells"] != fast["cells"] or slow["area_um2"] != fast["area_um2"]:
        raise common.BenchError("the two corners' reports count different cells or area")
    finish_setup, finish_hold = finish_slacks(read(reports / "6_finish.rpt"))
    return {
        "route_violations": violations,
        "setup_slack_ns": min(slow["setup"], fast["setup"]),
        "hold_slack_ns": min(slow["hold"], fast["hold"]),
        "setup_slack_slow_ns": slow["setup"], "setup_slack_fast_ns": fast["setup"],
        "hold_slack_slow_ns": slow["hold"], "hold_slack_fast_ns": fast["hold"],
        "finish_setup_slack_ns": finish_setup, "finish_hold_slack_ns": finish_hold,
        "flow_cells": int(slow["cells"]), "flow_area_um2": slow["area_um2"],
    }


def run_flow():
    """flow/run.sh; its wall and CPU time (of its child processes) on stderr."""
    wall = time.monotonic()
    try:
        done = subprocess.run(["bash", str(ROOT / "flow/run.sh")], cwd=ROOT)
    except OSError as e:
        raise common.BenchError(f"flow/run.sh could not start: {e}")
    if done.returncode != 0:
        raise common.BenchError(f"flow/run.sh exited {done.returncode} (build/flow/flow.log)")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - wall:.0f} s wall, "
          f"{used.ru_utime + used.ru_stime:.0f} CPU s", file=sys.stderr)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--no-run", action="store_true", help="read the last run's reports only")
    ap.add_argument("--reports", default=str(WORK / "reports" / SUB), help="the flow's report folder")
    ap.add_argument("--logs", default=str(WORK / "logs" / SUB), help="the flow's log folder")
    args = ap.parse_args()
    try:
        if not args.no_run:
            run_flow()
        fig = figures(args.reports, args.logs)
    except common.BenchError as e:
        common.fail(str(e))
    for name, value in fig.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
