#!/usr/bin/env python3
"""Tests of the own rule script"""
import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "layout", "rules.py")

ACTIVE = (1, 0)
CONTACT = (6, 0)
N_IMPLANT = (7, 0)
P_IMPLANT = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOP_METAL2 = (134, 0)


def box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def tie(cell, layout, x, y):
    box(cell, layout, ACTIVE, x, y, x + 1.0, y + 1.0)
    box(cell, layout, P_IMPLANT, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    box(cell, layout, CONTACT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def n_area(cell, layout, x, y, width=2.0, height=1.0):
    box(cell, layout, ACTIVE, x, y, x + width, y + height)
    box(cell, layout, N_IMPLANT, x - 0.2, y - 0.2, x + width + 0.2, y + height + 0.2)


# Cases: each draws one cell and names the rule that must fire (None for clean)
def near_tie(cell, layout):
    tie(cell, layout, 0, 0)
    n_area(cell, layout, 10, 0)
    n_area(cell, layout, 0, 14, width=8.0)


def far_tie(cell, layout):
    tie(cell, layout, 0, 0)
    n_area(cell, layout, 10, 0)
    n_area(cell, layout, 14, 16, width=8.0)


def far_in_nwell(cell, layout):
    tie(cell, layout, 0, 0)
    n_area(cell, layout, 30, 0)
    box(cell, layout, NWELL, 28, -2, 34, 3)


def uncontacted_tie(cell, layout):
    box(cell, layout, ACTIVE, 0, 0, 1, 1)
    box(cell, layout, P_IMPLANT, -0.2, -0.2, 1.2, 1.2)
    n_area(cell, layout, 5, 0)


def metal1_wide_close(cell, layout):
    box(cell, layout, METAL1, 0, 0, 0.5, 3.0)
    box(cell, layout, METAL1, 0.7, 0, 0.9, 3.0)


def metal1_wide_clear(cell, layout):
    box(cell, layout, METAL1, 0, 0, 0.5, 3.0)
    box(cell, layout, METAL1, 0.72, 0, 0.92, 3.0)


def metal1_short_run(cell, layout):
    box(cell, layout, METAL1, 0, 0, 0.5, 3.0)
    box(cell, layout, METAL1, 0.7, 0, 0.9, 0.9)


def metal1_narrow_pair(cell, layout):
    box(cell, layout, METAL1, 0, 0, 0.3, 3.0)
    box(cell, layout, METAL1, 0.5, 0, 0.7, 3.0)


def metal3_wide_close(cell, layout):
    box(cell, layout, METAL3, 0, 0, 0.5, 3.0)
    box(cell, layout, METAL3, 0.73, 0, 0.93, 3.0)


def metal3_very_wide_close(cell, layout):
    box(cell, layout, METAL3, 0, 0, 12.0, 12.0)
    box(cell, layout, METAL3, 12.5, 0, 13.0, 12.0)


def metal3_very_wide_clear(cell, layout):
    box(cell, layout, METAL3, 0, 0, 12.0, 12.0)
    box(cell, layout, METAL3, 12.6, 0, 13.1, 12.0)


def top_metal2_close(cell, layout):
    box(cell, layout, TOP_METAL2, 0, 0, 6.0, 60.0)
    box(cell, layout, TOP_METAL2, 10.0, 0, 12.0, 60.0)


def top_metal2_clear(cell, layout):
    box(cell, layout, TOP_METAL2, 0, 0, 6.0, 60.0)
    box(cell, layout, TOP_METAL2, 11.0, 0, 13.0, 60.0)


CASES = [
    ("N+ within reach of a tie", near_tie, None),
    ("N+ beyond reach of a tie", far_tie, "LU.b"),
    ("far N+ inside an NWell", far_in_nwell, None),
    ("tie without a contact", uncontacted_tie, "LU.b"),
    ("Metal1 0.2 um beside a wide line", metal1_wide_close, "M1.e"),
    ("Metal1 0.22 um beside a wide line", metal1_wide_clear, None),
    ("Metal1 run of 0.9 um", metal1_short_run, None),
    ("Metal1 lines of 0.3 um", metal1_narrow_pair, None),
    ("Metal3 0.23 um beside a wide line", metal3_wide_close, "Mn.e"),
    ("Metal3 0.5 um beside a 12 um line", metal3_very_wide_close, "Mn.f"),
    ("Metal3 0.6 um beside a 12 um line", metal3_very_wide_clear, None),
    ("TopMetal2 4 um beside a wide line", top_metal2_close, "TM2.bR"),
    ("TopMetal2 5 um beside a wide line", top_metal2_clear, None),
]


def run_script(*paths):
    result = subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)
    counts = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s+(\S+): (\d+) violations$", line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    return result.returncode, counts, result.stdout + result.stderr


def write_case(folder, name, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    draw(cell, layout)
    path = os.path.join(folder, re.sub(r"\W+", "_", name) + ".gds")
    layout.write(path)
    return path


def report(name, problems):
    print(f"{'pass' if not problems else 'FAIL'}  {name}" + ("" if not problems else ": " + "; ".join(problems)))
    return not problems


def main():
    passed = failed = 0
    with tempfile.TemporaryDirectory() as folder:
        # Run every drawn case
        for name, draw, rule in CASES:
            print(f"running {name}")
            code, counts, log = run_script(write_case(folder, name, draw))
            problems = []
            if "LU.b" not in counts or "TM2.bR" not in counts:
                problems.append("counts missing from the output")
            fired = sorted(key for key, value in counts.items() if value)
            expected = [rule] if rule else []
            if fired != expected:
                problems.append(f"fired {fired}, expected {expected}")
            if (code != 0) != bool(rule):
                problems.append(f"exit code {code}")
            if report(name, problems):
                passed += 1
            else:
                failed += 1
                print(log)

        # Check a missing and an unreadable file
        print("running missing file")
        code, counts, log = run_script(os.path.join(folder, "absent.gds"))
        if report("missing file fails", [] if code != 0 and not counts else [f"exit code {code}"]):
            passed += 1
        else:
            failed += 1
        print("running unreadable file")
        garbage = os.path.join(folder, "garbage.gds")
        with open(garbage, "w") as handle:
            handle.write("not a layout\n")
        code, counts, log = run_script(garbage)
        if report("unreadable file fails", [] if code != 0 and not counts else [f"exit code {code}"]):
            passed += 1
        else:
            failed += 1

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
