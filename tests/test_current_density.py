#!/usr/bin/env python3
"""Tests of the own current-density script"""
import os
import subprocess
import sys
import tempfile

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
LAYOUT = os.path.join(os.path.dirname(HERE), "layout")
SCRIPT = os.path.join(LAYOUT, "current_density.py")
sys.path.insert(0, LAYOUT)

import current_density as density  # noqa: E402


def report(name, problems):
    print(f"{'pass' if not problems else 'FAIL'}  {name}" + ("" if not problems else ": " + "; ".join(problems)))
    return not problems


def close(value, expected):
    return abs(value - expected) < 1e-9


# Limits of the kit at known widths and counts
def limits():
    problems = []
    cases = [
        ("Metal1", 0.26, 0.36), ("Metal1", 0.5, 0.5), ("Metal1", 0.1, 0.0),
        ("Metal3", 0.25, 0.6), ("Metal3", 0.715, 1.43), ("Metal4", 3.0, 6.0), ("TopMetal1", 4.0, 60.0),
    ]
    for layer, width, expected in cases:
        value = density.metal_limit(layer, width)
        if not close(value, expected):
            problems.append(f"{layer} at {width} um gives {value} mA, expected {expected}")
    for layer, count, expected in [("Cont", 6, 1.8), ("Via3", 8, 3.2), ("TopVia1", 2, 2.8)]:
        value = density.cut_limit(layer, count)
        if not close(value, expected):
            problems.append(f"{count} {layer} give {value} mA, expected {expected}")
    return problems


# Strap of strips between taps: 0.1 mA a strip, taps at x 10 and 20
def catchments():
    strips = [{"x": x, "current": 0.1} for x in [2, 4, 12, 14, 16, 15, 20, 26]]
    taps = [{"x1": 9, "x2": 11}, {"x1": 19, "x2": 21}]
    segments, taps_current = density.catchments(strips, taps, total=10.0)
    problems = []
    for got, expected, what in [(segments, [0.2, 0.4, 0.1], "segments"), (taps_current, [0.6, 0.6], "taps")]:
        if len(got) != len(expected) or not all(close(a, b) for a, b in zip(got, expected)):
            problems.append(f"{what} {got}, expected {expected}")
    segments, taps_current = density.catchments(strips, taps, total=0.3)
    if max(segments + taps_current) > 0.3 + 1e-12:
        problems.append("currents not bounded by the net's total")
    try:
        density.catchments(strips, [], total=1.0)
        problems.append("a strap without taps passed")
    except density.CheckError:
        pass
    return problems


# Narrowest cut through an L-shaped bar: 3 um tall, 1 um where it steps down
def cross_section():
    region = db.Region(db.Box(0, 0, 10000, 3000))
    region += db.Region(db.Box(10000, 2000, 14000, 3000))
    region.merge()
    problems = []
    for low, high, expected in [(0, 10000, 3000), (0, 14000, 1000), (11000, 13000, 1000)]:
        value = density.cross_section(region, low, high)
        if value != expected:
            problems.append(f"cut from {low} to {high} gives {value}, expected {expected}")
    return problems


# Trunk 2 um wide with two straps from the left: 1 um with two taps, 0.5 um with one
def trunk_and_straps():
    metal = db.Region(db.Box(20000, -1000, 22000, 12000))
    metal += db.Region(db.Box(0, 1000, 22000, 2000))
    metal += db.Region(db.Box(4000, 5000, 22000, 5500))
    metal.merge()
    pin = db.Box(20000, 10000, 22000, 12000)
    taps = [{"x1": x1, "x2": x1 + 1000, "piece": db.Region(db.Box(x1, y1, x1 + 1000, y1 + 300)), "current": current}
            for x1, y1, current in [(1000, 1200, 0.3), (6000, 1200, 0.3), (5000, 5100, 0.5)]]
    problems = []
    trunk, straps = density.trunk_and_straps(metal, pin, taps, total=10.0)
    if density.narrow_side(trunk) != 2000:
        problems.append(f"trunk {density.narrow_side(trunk)} wide, expected 2000")
    expected = [(500, 0.5), (1000, 0.6)]
    got = sorted(straps)
    if len(got) != 2 or any(a != b or not close(c, d) for (a, c), (b, d) in zip(got, expected)):
        problems.append(f"straps {got}, expected {expected}")
    _, straps = density.trunk_and_straps(metal, pin, taps, total=0.4)
    if max(current for _, current in straps) > 0.4 + 1e-12:
        problems.append("strap currents not bounded by the net's total")
    try:
        density.trunk_and_straps(metal, pin, taps[:2], total=1.0)
        problems.append("a strap without taps passed")
    except density.CheckError:
        pass
    return problems


def run_script(*paths):
    result = subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def write_cell(folder, name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(30, 0)).insert(db.DBox(0, 0, 10, 0.715))
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


def main():
    passed = failed = 0
    checks = [("kit limits at known widths", limits), ("catchments along a strap", catchments),
              ("cross-section of a stepped bar", cross_section), ("straps beside a trunk", trunk_and_straps)]
    for name, check in checks:
        print(f"running {name}")
        if report(name, check()):
            passed += 1
        else:
            failed += 1

    # Missing file, a cell without its ports, and an unknown cell must fail
    with tempfile.TemporaryDirectory() as folder:
        cases = [("missing file", os.path.join(folder, "absent.gds"), "no such file"),
                 ("lna_core without its ports", write_cell(folder, "lna_core"), "no port"),
                 ("unknown cell", write_cell(folder, "other"), "is none of")]
        for name, path, message in cases:
            print(f"running {name}")
            code, log = run_script(path)
            problems = [] if code == 2 and message in log else [f"exit code {code}"]
            if report(f"{name} fails", problems):
                passed += 1
            else:
                failed += 1
                print(log)

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
