#!/usr/bin/env python3
"""Check and bench run times from the sign-off reports and logs"""
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("lna_core", "replica_pair", "mulra", "crossings")


def check_times(base):
    # Print each check's seconds from the report; this judges nothing
    report = base / "report.json"
    if not report.is_file():
        print(f"  no report.json under {base}")
        return
    checks = json.loads(report.read_text()).get("checks", {})
    print("  checks (s of wall time): " + ", ".join(
        f"{name} {check.get('seconds', 0.0):.0f}" for name, check in checks.items()))


def run_times(base):
    # Group the ngspice runs by bench and sum their analysis time
    groups = defaultdict(list)
    for log in sorted(base.glob("**/run.log")):
        where = log.parent.relative_to(base).parts
        group = "/".join(where[:2]) if len(where) > 1 else where[0]
        times = re.findall(r"Total analysis time \(seconds\) = (\S+)", log.read_text(errors="replace"))
        groups[group].append(float(times[-1]) if times else None)
    for group, times in groups.items():
        recorded = [time for time in times if time is not None]
        missing = len(times) - len(recorded)
        line = f"  {group}: {len(times)} runs"
        if recorded:
            line += f", {sum(recorded):.0f} s of analysis, longest {max(recorded):.0f} s"
        if missing:
            line += f", {missing} with no time recorded"
        print(line)


def main():
    names = sys.argv[1:] or CONFIGS
    for name in names:
        base = ROOT / "build" / "signoff" / name
        print(f"run times of {name}:")
        if not base.is_dir():
            print(f"  no runs under {base}")
            continue
        check_times(base)
        run_times(base)
    return 0


if __name__ == "__main__":
    sys.exit(main())
