#!/usr/bin/env python3
"""Time each bench of the lane configuration at one corner (DR-10).

Runs `signoff sim signoff/lane.toml BENCH --corner C` for every [[bench]] in turn (or those named
with --bench), prints the wall and CPU seconds of each, and exits non-zero if a lane corner takes
more than 15 minutes, a bench fails to run, or signoff prints no figure for it. For the model and
lane benches it also prints the CPU seconds of their stages as the bench printed them, and fails
when the characterisation takes more than 200 CPU s or the lane's transistor run more than 600
(the architecture, Budgets: CI).
"""
import argparse
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LANE_LIMIT_S = 15 * 60
STAGE_LIMITS = {"characterise_cpu_s": 200, "cpu_characterise_s": 200, "cpu_lane_s": 600}


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--config", default="signoff/lane.toml")
    ap.add_argument("--bench", action="append", default=[], help="time only this bench (repeatable)")
    args = ap.parse_args()
    config = tomllib.loads((ROOT / args.config).read_text())
    corners = {c["name"] for c in tomllib.loads((ROOT / config["include"]).read_text())["corner"]}
    if args.corner not in corners:
        print(f"error: unknown corner '{args.corner}' (known: {', '.join(sorted(corners))})", file=sys.stderr)
        return 2
    failed = 0
    print(f"{'bench':16s} {'wall s':>8s} {'cpu s':>8s}  result")
    benches = [b for b in config.get("bench", []) if not args.bench or b["name"] in args.bench]
    unknown = set(args.bench) - {b["name"] for b in benches}
    if unknown:
        print(f"error: no bench {', '.join(sorted(unknown))} in {args.config}", file=sys.stderr)
        return 2
    for bench in benches:
        name = bench["name"]
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        done = subprocess.run(["signoff", "sim", args.config, name, "--corner", args.corner],
                              cwd=ROOT, capture_output=True, text=True)
        wall = time.monotonic() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        # signoff sim exits 1 when some row of the bench is unmet or not printed; what counts here is
        # that the bench itself ran and printed its figures: a line "NAME CORNER: figure=value, ..."
        line = next((x for x in done.stdout.split("\n") if x.startswith(f"{name} {args.corner}:")), "")
        # (a deck with mismatch samples prints its rows instead: then signoff's exit 0 says it ran)
        ok = done.returncode == 0 or ("=" in line and "exited with" not in line and "never read" not in line)
        result = "ran" if ok else f"FAILED (exit {done.returncode}): {line[:120] or done.stdout[-200:]}"
        if name == "lane" and wall > LANE_LIMIT_S:
            result += f"; over the {LANE_LIMIT_S // 60} minute budget of a lane corner"
            ok = False
        stages = []
        for key, limit in STAGE_LIMITS.items():
            m = re.search(rf"\b{key}=([-+0-9.eE]+)", line)
            if m:
                stages.append(f"{key} {float(m.group(1)):.0f}")
                if float(m.group(1)) > limit:
                    result += f"; {key} over its budget of {limit} s"
                    ok = False
        if stages:
            result += " (" + ", ".join(stages) + ")"
        failed += not ok
        print(f"{name:16s} {wall:8.0f} {cpu:8.0f}  {result}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
