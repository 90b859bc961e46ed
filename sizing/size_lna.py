#!/usr/bin/env python3
"""LNA core sizing"""

import argparse
import math
import sys
from pathlib import Path

import device_fit
import lna_model

ROOT = Path(__file__).resolve().parent.parent


def fit(corner, work):
    log = device_fit.run_sweep(corner, work)
    print(f"reading {log}", flush=True)
    rows = device_fit.read_sweep(log)
    device_fit.check_complete(rows, log)
    technology = device_fit.fit_technology(rows, corner)
    path = work / "technology.json"
    device_fit.write_technology(path, technology)
    print(f"wrote {path}", flush=True)
    return path


def report_fit(technology, width_um, current_ma):
    each = lna_model.instance_values(technology, width_um, current_ma)
    print(f"fitted at {technology['corner']} ({technology['temperature_c']:.0f} C), "
          f"one instance of {width_um:g} um at {1e3 * current_ma / width_um:.1f} uA/um:")
    print(f"  gamma {each['gamma']:.3f}, beta {each['beta']:.3f}, c {each['c'].real:+.3f}{each['c'].imag:+.3f}j "
          f"(gate resistance included)")
    print(f"  gm {1e3 * each['gm']:.3f} mS, gd0 {1e3 * each['gd0']:.3f} mS, Cgs {1e15 * each['cgs']:.2f} fF, "
          f"Cgd {1e15 * each['cgd']:.2f} fF, gate-source series R {each['rgs']:.1f} ohm")
    for name, fit in technology["monomials"].items():
        print(f"  {name:12s} = {fit['k']:.4g} L^{fit['l']:+.3f} W^{fit['w']:+.3f} I^{fit['i']:+.3f}"
              f"   worst error {100 * fit['worst']:.1f}%")


def choose(path, total_width_um=None, current_ma=None):
    technology = device_fit.read_technology(path)
    if total_width_um is None:
        print(f"searching instance width, instance count and I1 with {path}", flush=True)
        design, best_at = lna_model.search(technology)
        report_fit(technology, design.width_um, design.current_ma / design.count)
    else:
        print(f"searching the instance width at W = {total_width_um:g} um and I1 = {current_ma:g} mA", flush=True)
        design, best_at = lna_model.search(technology, currents_ma=[current_ma], total_width_um=total_width_um)
        report_fit(technology, design.width_um, design.current_ma / design.count)

    print("best noise figure at each current:")
    for current in sorted(best_at):
        factor, point = best_at[current]
        print(f"  I1 {current:.2f} mA: {point.count} x {point.width_um:g} um, NF {10 * math.log10(factor):.3f} dB")

    network = design.network
    factor, shares = network.noise_factor(parts=True)
    fmin, rn, optimum = network.noise_parameters()
    reflection = (optimum - 50) / (optimum + 50)
    zin = network.input_impedance()
    print("chosen:")
    print(f"  M1: {design.count} instances of {design.width_um:g} um ({int(design.width_um / 2)} fingers of 2 um), "
          f"W = {design.total_width_um:g} um, L = 0.13 um")
    print(f"  I1 = {design.current_ma:.2f} mA ({1e3 * design.current_ma / design.total_width_um:.1f} uA/um), "
          f"gm1 = {1e3 * network.device.gm:.2f} mS")
    print(f"  Ce = {1e12 * design.ce:.4f} pF, Ls = {1e9 * design.ls:.4f} nH, Lg = {1e9 * design.lg:.4f} nH")
    print(f"  tank set for {network.surroundings.gain_db:g} dB from the input pin to the mixer gate")
    print(f"  predicted Zin = {zin.real:.2f}{zin.imag:+.2f}j ohm, Zopt = {optimum.real:.2f}{optimum.imag:+.2f}j ohm, "
          f"|Gamma_opt| = {abs(reflection):.3f}")
    print(f"  predicted noise factor {factor:.4f}, NF = {10 * math.log10(factor):.3f} dB, "
          f"NFmin without the tank = {10 * math.log10(fmin):.3f} dB")
    print("  shares of the noise factor: " + ", ".join(f"{name} {value:.4f}" for name, value in shares.items()))
    return design


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(device_fit.CORNERS))
    parser.add_argument("--technology", type=Path, help="technology file to size with; skips the fit")
    parser.add_argument("--fit-only", action="store_true")
    parser.add_argument("--held", nargs=2, type=float, metavar=("W_UM", "I1_MA"),
                        help="also size at the width and current that the replica and the bias hold")
    arguments = parser.parse_args()
    try:
        path = arguments.technology or fit(arguments.corner, ROOT / "build" / "sizing" / arguments.corner)
        if not arguments.fit_only:
            choose(path)
            if arguments.held:
                choose(path, *arguments.held)
    except (device_fit.SweepError, ValueError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
