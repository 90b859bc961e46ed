#!/usr/bin/env python3
"""Sizing script tests"""

import math
import os
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "sizing"))

import core_netlist  # noqa: E402
import device_fit  # noqa: E402
import lna_model  # noqa: E402

OMEGA = 2 * math.pi * 2.44e9
results = []


def check(name, passed, detail=""):
    print(f"{'pass' if passed else 'FAIL'}  {name}" + (f": {detail}" if detail else ""), flush=True)
    results.append(passed)


def long_channel_network(c):
    """Lossless degenerated device at resonance and 50 ohm match, no Cgd, no gate resistance."""
    gm = gd0 = 0.04
    cgs, ce = 200e-15, 300e-15
    kelvin = 290.0
    kt4 = 4 * device_fit.BOLTZMANN * kelvin
    gamma, beta = 2 / 3, 4 / 3
    gate_noise = kt4 * beta * (OMEGA * cgs) ** 2 / (5 * gd0)
    drain_noise = kt4 * gamma * gd0
    cross = c * math.sqrt(gate_noise * drain_noise)
    device = lna_model.Device(
        y=np.array([[1j * OMEGA * cgs, 0], [gm, 0]], dtype=complex),
        noise=np.array([[gate_noise, cross], [np.conj(cross), drain_noise]]),
        gm=gm, gd0=gd0, cgs=cgs, cgd=0.0, gamma=gamma, beta=beta, c=c,
        cascode_admittance=1.0, cascode_gm=1.0, cascode_noise=0.0)
    ideal = lna_model.Surroundings(input_capacitance=1.0, gate_bias_resistance=1e30, gate_wire_load=0.0,
                                   source_wire_load=0.0, inductor_q=1e30)
    total = cgs + ce
    ls = 50 * total / gm
    lg = 1 / (OMEGA ** 2 * total) - ls
    return lna_model.Network(device, ce, ls, lg, ideal, OMEGA, kelvin)


def test_long_channel():
    # Hand-worked value, gm = gd0 = 40 mS, Cgs = 200 fF, Ce = 300 fF, Rs = 50 ohm, 2.44 GHz:
    #   omega = 1.533097e10 rad/s, Ct = 500 fF
    #   Q = 1 / (2 Rs omega Ct) = 1 / 0.766549 = 1.304548, Q^2 = 1.701846
    #   gm^2 Rs Q^2 = 0.0016 * 50 * 1.701846 = 0.136148
    #   drain term gamma gd0 / 4 = 0.04 * (2/3) / 4 = 0.0066667
    #   gate term gm^2 (Cgs/Ct)^2 (Q^2 + 1/4) beta / (5 gd0)
    #     = 0.0016 * 0.16 * 1.951846 * (4/3) / 0.2 = 0.0033312
    #   correlation term -gm |c| (Cgs/Ct) sqrt(gamma beta / 20)
    #     = -0.04 * 0.395 * 0.4 * 0.210819 = -0.0013324
    #   F = 1 + (0.0066667 + 0.0033312 - 0.0013324) / 0.136148 = 1.063648 (0.2680 dB)
    # With c = 0.395j for gate and drain noise currents both taken into the terminals, the
    # correlated gate noise cancels part of the drain noise at resonance, so its term is negative.
    network = long_channel_network(0.395j)
    factor = network.noise_factor(tank=False)
    check("long channel: network noise factor against the hand-worked 1.063648",
          abs(factor - 1.063648) < 2e-5, f"{factor:.6f}")
    zin = network.input_impedance()
    check("long channel: input impedance 50 ohm at resonance", abs(zin - 50) < 1e-6, f"{zin:.6f}")

    # Without correlation the noise factor rises by the correlation term alone
    uncorrelated = long_channel_network(0.0).noise_factor(tank=False)
    check("long channel: c = 0 adds 0.0013324 / 0.136148 to F",
          abs(uncorrelated - factor - 0.0013324 / 0.136148) < 2e-5, f"{uncorrelated - factor:.6f}")


def test_monomial():
    # Exact data recovers the exponents
    grid = [(l, w, i) for l in (0.13, 0.2, 0.3) for w in (8, 16, 32, 64) for i in (0.1, 0.4, 1.6)]
    values = [0.0042 * l ** -0.46 * w ** 0.53 * i ** 0.47 for l, w, i in grid]
    k, exponents, worst = device_fit.fit_monomial(grid, values)
    error = max(abs(a - b) for a, b in zip(exponents, (-0.46, 0.53, 0.47)))
    check("monomial fit: exact exponents recovered", error < 1e-9 and abs(k / 0.0042 - 1) < 1e-9,
          f"exponents {exponents}, k {k:.6g}")

    # One percent of seeded scatter moves them by little
    scatter = np.random.default_rng(7).normal(0, 0.01, len(values))
    k, exponents, worst = device_fit.fit_monomial(grid, np.array(values) * (1 + scatter))
    error = max(abs(a - b) for a, b in zip(exponents, (-0.46, 0.53, 0.47)))
    check("monomial fit: exponents within 0.02 with 1% scatter", error < 0.02, f"worst exponent error {error:.4f}")

    # Swapped exponents are not accepted as a fit of the original data
    k, exponents, worst = device_fit.fit_monomial([(w, l, i) for l, w, i in grid], values)
    check("monomial fit: variable order matters", abs(exponents[0] - 0.53) < 1e-9 and abs(exponents[1] + 0.46) < 1e-9)


def synthetic_row(gamma, beta, c, kelvin=300.15):
    """An sp row for a device with known gamma, beta and c, through its two-port noise parameters."""
    gm, gd0, cgs, cgd = 0.03, 0.033, 120e-15, 60e-15
    kt4 = 4 * device_fit.BOLTZMANN * kelvin
    y = np.array([[1j * OMEGA * (cgs + cgd), -1j * OMEGA * cgd], [gm - 1j * OMEGA * cgd, 0.002 + 1j * OMEGA * cgd]])
    gate_noise = kt4 * beta * (OMEGA * cgs) ** 2 / (5 * gd0)
    drain_noise = kt4 * gamma * gd0
    cross = c * math.sqrt(gate_noise * drain_noise)
    noise = np.array([[gate_noise, cross], [np.conj(cross), drain_noise]])
    fmin, rn, yopt = lna_model.optimum_admittance(y, noise, kt4)
    gamma_opt = (1 - 50 * yopt) / (1 + 50 * yopt)
    row = {"w_um": 1.0, "vgs": 0.6, "temperature_c": kelvin - 273.15,
           "nfmin_db": 10 * math.log10(fmin), "rn": rn, "soptr": gamma_opt.real, "sopti": gamma_opt.imag,
           "cy11": noise[0, 0].real, "cy12r": noise[0, 1].real, "cy12i": noise[0, 1].imag, "cy22": noise[1, 1].real}
    for (a, b), name in (((0, 0), "y11"), ((0, 1), "y12"), ((1, 0), "y21"), ((1, 1), "y22")):
        row[name + "r"], row[name + "i"] = y[a, b].real, y[a, b].imag
    return row, gd0, cgs, cgd


def test_noise_extraction():
    # Known gamma, beta and c come back from NFmin, Rn and Gamma_opt
    for gamma, beta, c in ((2 / 3, 4 / 3, 0.395j), (1.3, 5.0, 0.5j), (1.0, 2.0, -0.1 + 0.3j)):
        row, gd0, cgs, cgd = synthetic_row(gamma, beta, c)
        point = device_fit.noise_point(row, gd0)
        error = max(abs(point["gamma"] / gamma - 1), abs(point["beta"] / beta - 1), abs(point["c"] - c),
                    abs(point["cgs"] / cgs - 1), abs(point["cgd"] / cgd - 1))
        check(f"noise extraction: gamma {gamma:.3f}, beta {beta:.3f}, c {c:.3f} recovered", error < 1e-6,
              f"worst error {error:.2e}")

    # A Cy that disagrees with the noise parameters is refused
    row, gd0, _, _ = synthetic_row(2 / 3, 4 / 3, 0.395j)
    row["cy22"] *= 1.5
    try:
        device_fit.noise_point(row, gd0)
        check("noise extraction: inconsistent Cy refused", False, "no error raised")
    except device_fit.SweepError as error:
        check("noise extraction: inconsistent Cy refused", True, str(error))


def expect_failure(name, path):
    try:
        device_fit.read_sweep(path)
        check(name, False, "read without error")
    except device_fit.SweepError as error:
        check(name, True, str(error).replace(CASES + os.sep, ""))


def test_sweep_files():
    expect_failure("sweep file missing", os.path.join(CASES, "no_such_sweep.log"))
    expect_failure("sweep row with a value that is not a number", os.path.join(CASES, "sweep_garbled_value.log"))
    expect_failure("sweep row cut short", os.path.join(CASES, "sweep_short_row.log"))
    expect_failure("sweep log with no rows (ngspice stopped)", os.path.join(CASES, "sweep_no_rows.log"))

    # A technology file without its monomials is refused too
    with tempfile.TemporaryDirectory() as work:
        path = os.path.join(work, "technology.json")
        with open(path, "w") as handle:
            handle.write('{"c_phase_rad": 1.6, "temperature_c": 27, "frequency_hz": 2.44e9, "monomials": {}}')
        try:
            device_fit.read_technology(path)
            check("technology file without monomials", False, "read without error")
        except device_fit.SweepError as error:
            check("technology file without monomials", True, str(error).replace(work + os.sep, ""))


def test_recorded_sweep():
    # A recorded tt sweep fits without ngspice, and the fitted values stay physical
    rows = device_fit.read_sweep(os.path.join(CASES, "sweep_tt.log"))
    technology = device_fit.fit_technology(rows, "tt")
    each = lna_model.instance_values(technology, 8.0, 0.27)
    physical = (0.5 < each["gamma"] < 3 and 0.5 < each["beta"] < 10 and 0.2 < abs(each["c"]) < 0.8
                and each["c"].imag > 0 and 5e-15 < each["cgs"] < 12e-15)
    check("recorded tt sweep: gamma, beta, c and Cgs of an 8 um instance in range", physical,
          f"gamma {each['gamma']:.2f}, beta {each['beta']:.2f}, c {each['c']:.3f}, Cgs {1e15 * each['cgs']:.1f} fF")
    design = lna_model.design_point(technology, 16, 8.0, 4.27)
    fmin, rn, optimum = design.network.noise_parameters()
    zin = design.network.input_impedance()
    reflection = abs((optimum - 50) / (optimum + 50))
    check("recorded tt sweep: 50 ohm match and |Gamma_opt| near its target for 16 x 8 um at 4.27 mA",
          abs(zin - 50) < 0.01 and abs(optimum.real - 58.70) < 0.1 and abs(reflection - 0.08) < 0.01,
          f"Zin {zin:.2f}, Zopt {optimum:.2f}, |Gamma_opt| {reflection:.3f}")


def expect_error(name, action):
    try:
        action()
        check(name, False, "no error raised")
    except device_fit.SweepError as error:
        check(name, True, str(error).replace(CASES + os.sep, ""))


def test_core_netlist():
    # SPICE numbers with and without scale suffixes
    known = {"8u": 8e-6, "19.03u": 19.03e-6, "0.13U": 0.13e-6, "2meg": 2e6, "1.5e-15": 1.5e-15, "3.3pF": 3.3e-12,
             "-4m": -4e-3, ".5n": 0.5e-9}
    wrong = [text for text, value in known.items() if abs(core_netlist.spice_number(text) / value - 1) > 1e-12]
    check("SPICE numbers read with their suffixes", not wrong, ", ".join(wrong))
    expect_error("SPICE number that is a word refused", lambda: core_netlist.spice_number("eightu"))

    # Schematic netlist: instance width in w, a continuation line, the cascode left out
    core = core_netlist.read_core(os.path.join(CASES, "core_schematic.spice"))
    check("schematic core: 3 instances of 8 um, L 0.13 um, one Ce",
          (core.count, core.width_um, core.length_um, core.capacitors) == (3, 8.0, 0.13, ["w=19.03u l=19.03u m=1"]),
          f"{core}")

    # Extracted netlist: fingers in m, Ce written source first, another subcircuit ahead of it
    core = core_netlist.read_core(os.path.join(CASES, "core_extracted.spice"))
    check("extracted core: 2 instances of 4 x 2 um, W 16 um, one Ce",
          (core.count, core.width_um, core.total_width_um, core.capacitors) == (2, 8.0, 16.0, ["w=19.03u l=19.03u"]),
          f"{core}")

    for case, what in (("no_such_core.spice", "missing netlist"), ("core_unequal.spice", "unequal M1 instances"),
                       ("core_garbled_width.spice", "width that is not a number"), ("core_no_ce.spice", "no Ce"),
                       ("core_no_ends.spice", "subcircuit without .ends"), ("sweep_tt.log", "no subcircuit")):
        expect_error(f"core netlist with {what} refused",
                     lambda case=case: core_netlist.read_core(os.path.join(CASES, case)))


def test_header_deck():
    # Under signoff the deck includes the header and writes no model or temperature of its own
    deck = device_fit.sweep_deck("slow", [".include /run/header.spice"], ["w=19.03u l=19.03u"])
    lines = deck.splitlines()
    own = [line for line in lines if line.lower().startswith((".lib", ".temp"))]
    check("header deck: header included, no .lib or .temp of its own",
          lines[1] == ".include /run/header.spice" and not own, ", ".join(own))
    check("header deck: Ce copied with its ac source and measured once",
          "xce0 ce 0 cap_cmim w=19.03u l=19.03u" in lines and "vce ce 0 dc 0 ac 1" in lines
          and sum(line.startswith("echo ce ") for line in lines) == 1)
    dc_count, sp_count = device_fit.expected_rows()
    echoed = (sum(line.startswith("echo dc ") for line in lines), sum(line.startswith("echo sp ") for line in lines))
    check("header deck: 72 dc and 48 sp rows echoed", echoed == (dc_count, sp_count) == (72, 48), f"{echoed}")

    # Outside signoff the table's lines stand in its place
    setup = device_fit.own_setup("slow", device_fit.Path("/kit"))
    check("own deck: slow corner from the table", setup == [".lib /kit/models/cornerMOSlv.lib mos_ss", ".temp 85.0"],
          f"{setup}")
    expect_error("own deck: unknown corner refused", lambda: device_fit.own_setup("nocorner", device_fit.Path("/kit")))


def test_sweep_checks():
    # Temperature read from the log
    text = "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n" * 3
    check("analysis temperature 85 C read", device_fit.analysis_temperature(text) == 85.0)
    expect_error("log without an analysis temperature refused", lambda: device_fit.analysis_temperature("ngspice stopped"))
    with open(os.path.join(CASES, "sweep_two_temperatures.log")) as handle:
        two = handle.read()
    expect_error("log with two analysis temperatures refused", lambda: device_fit.analysis_temperature(two))

    # The recorded tt sweep holds the whole grid, and one row less is refused
    path = os.path.join(CASES, "sweep_tt.log")
    rows = device_fit.read_sweep(path)
    try:
        device_fit.check_complete(rows, path)
        check("recorded tt sweep holds the whole grid", True)
    except device_fit.SweepError as error:
        check("recorded tt sweep holds the whole grid", False, str(error))
    short = {"dc": rows["dc"], "sp": rows["sp"][:-1]}
    expect_error("sweep one sp row short of its grid refused", lambda: device_fit.check_complete(short, path))

    # Ce of the drawn core
    check("Ce row read", device_fit.drawn_capacitance({"ce": [{"farad": 5.46e-13}]}, path) == 5.46e-13)
    expect_error("sweep without a Ce row refused", lambda: device_fit.drawn_capacitance(rows, path))
    expect_error("negative Ce refused", lambda: device_fit.drawn_capacitance({"ce": [{"farad": -1e-13}]}, path))

    # A fit at a corner outside the table needs the temperature that the sweep ran at
    expect_error("fit at an unknown corner without a temperature refused",
                 lambda: device_fit.fit_technology(rows, "nocorner"))
    at_27 = device_fit.fit_technology(device_fit.read_sweep(path), "crossing", 27.0)
    table = device_fit.fit_technology(device_fit.read_sweep(path), "tt")
    check("fit at 27 C equals the table's tt", at_27["monomials"] == table["monomials"])


def main():
    print("sizing tests", flush=True)
    for test in (test_long_channel, test_monomial, test_noise_extraction, test_sweep_files, test_recorded_sweep,
                 test_core_netlist, test_header_deck, test_sweep_checks):
        print(f"-- {test.__name__}", flush=True)
        try:
            test()
        except Exception as error:  # a test that cannot run fails
            check(test.__name__, False, f"{type(error).__name__}: {error}")
    passed = sum(results)
    print(f"{passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
