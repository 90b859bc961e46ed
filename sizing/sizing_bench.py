#!/usr/bin/env python3
"""Sizing bench at one signoff corner"""

import math
import os
import sys
from pathlib import Path

import core_netlist
import device_fit
import lna_model


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise device_fit.SweepError(f"{name} is not set, so this is not a signoff run")
    return value


def figures(prefix, design):
    network = design.network
    factor = network.noise_factor()
    return {
        f"{prefix}width_um": design.total_width_um,
        f"{prefix}instances": design.count,
        f"{prefix}instance_width_um": design.width_um,
        f"{prefix}i1_ma": design.current_ma,
        f"{prefix}density_ua_um": 1e3 * design.current_ma / design.total_width_um,
        f"{prefix}ce_pf": 1e12 * design.ce,
        f"{prefix}ls_nh": 1e9 * design.ls,
        f"{prefix}lg_nh": 1e9 * design.lg,
        f"{prefix}nf_db": 10 * math.log10(factor),
    }


def measure(corner, header, netlist, work, temperature):
    # Read M1 and Ce of the core as simulated
    core = core_netlist.read_core(netlist)
    if abs(core.length_um - device_fit.LENGTHS_UM[0]) > 1e-6:
        raise device_fit.SweepError(f"M1 has L = {core.length_um:g} um, and the noise fits hold "
                                    f"{device_fit.LENGTHS_UM[0]:g} um only")
    print(f"lna_core: M1 of {core.count} instances of {core.width_um:g} um, "
          f"{len(core.capacitors)} cap_cmim between gate and src", flush=True)

    # Sweep one instance and the drawn Ce on the corner's models
    log = device_fit.run_sweep(corner, work, header=header, capacitors=core.capacitors)
    ran_at = device_fit.analysis_temperature(log.read_text())
    if abs(ran_at - temperature) > 0.01:
        raise device_fit.SweepError(f"the sweep ran at {ran_at:g} C, the corner is at {temperature:g} C")
    rows = device_fit.read_sweep(log)
    device_fit.check_complete(rows, log)
    drawn_ce = device_fit.drawn_capacitance(rows, log)

    # Fit and keep the technology file beside the log
    technology = device_fit.fit_technology(rows, corner, ran_at)
    device_fit.write_technology(work / "technology.json", technology)
    print(f"fitted {technology['points']} noise points at {ran_at:g} C", flush=True)

    # Search freely, then at the drawn M1
    print("searching instance width, instance count and I1", flush=True)
    design, _ = lna_model.search(technology)
    print(f"searching I1 for {core.count} instances of {core.width_um:g} um", flush=True)
    drawn, _ = lna_model.search(technology, widths_um=(core.width_um,), counts=[core.count])

    # Take the noise parameters of one instance at the chosen width and density
    each = lna_model.instance_values(technology, design.width_um, design.current_ma / design.count)
    values = {
        "gamma": each["gamma"],
        "beta": each["beta"],
        "c_real": each["c"].real,
        "c_imag": each["c"].imag,
        "gm_ms": 1e3 * each["gm"],
        "cgs_ff": 1e15 * each["cgs"],
    }
    values |= figures("", design)
    values |= figures("core_", drawn)
    values["drawn_ce_pf"] = 1e12 * drawn_ce
    return values


def main():
    try:
        values = measure(setting("SIGNOFF_CORNER"), Path(setting("SIGNOFF_HEADER")), Path(setting("SIGNOFF_NETLIST")),
                         Path(setting("SIGNOFF_DIR")), float(setting("SIGNOFF_TEMP")))
    except (device_fit.SweepError, ValueError, OSError) as error:
        print(f"sizing bench failed: {error}", file=sys.stderr)
        return 1
    unread = [name for name, value in values.items() if not math.isfinite(value)]
    if unread:
        print("sizing bench failed: " + ", ".join(unread) + " not finite", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
