#!/usr/bin/env python3
"""Bench run times from the sign-off logs"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    # Print the last 'rusage time' figure of each run; this judges nothing
    base = ROOT / "build" / "signoff" / (sys.argv[1] if len(sys.argv) > 1 else "mulra")
    logs = sorted(base.glob("**/run.log"))
    if not logs:
        print(f"bench times: no run logs under {base}")
        return 0
    print("bench run times (ngspice analysis seconds, one thread each):")
    for log in logs:
        times = re.findall(r"Total analysis time \(seconds\) = (\S+)", log.read_text(errors="replace"))
        where = log.parent.relative_to(base)
        print(f"  {where}: {float(times[-1]):.1f} s" if times else f"  {where}: no time recorded")
    return 0


if __name__ == "__main__":
    sys.exit(main())
