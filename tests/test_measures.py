#!/usr/bin/env python3
"""Measurement tests"""
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
ROOT = os.path.dirname(HERE)


def run_deck(text):
    """Run a deck in a scratch folder and return the printed figures and the log."""
    with tempfile.TemporaryDirectory() as work:
        deck = os.path.join(work, "case.sp")
        with open(deck, "w") as handle:
            handle.write(text.replace("ROOT_DIR", ROOT))
        result = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


def check(name, figures, expected, tolerance=0.01):
    """Compare figures with their known answers; a missing figure fails."""
    problems = []
    for key, value in expected.items():
        if key not in figures:
            problems.append(f"{key} missing")
        elif abs(figures[key] - value) > tolerance * max(abs(value), 1.0):
            problems.append(f"{key} = {figures[key]}, expected {value}")
    print(f"{'pass' if not problems else 'FAIL'}  {name}" + ("" if not problems else ": " + "; ".join(problems)))
    return not problems


def load_case(name):
    """Read a case deck and point its includes at the project's benches."""
    text = open(os.path.join(CASES, name)).read()
    return text.replace("../../benches/", "ROOT_DIR/benches/")


def fails_cleanly(name, text, figure):
    """A deck whose input is missing must print no figure and report an error."""
    figures, log = run_deck(text)
    ok = figure not in figures and re.search(r"error", log, re.I) is not None
    print(f"{'pass' if ok else 'FAIL'}  {name}")
    return ok


def bias_startup_cases(base):
    results = []

    # Known answers: the later of the two signals to stay within 1%, from the ramp's end
    print("bias start-up measure")
    slow_vcg = base.replace("vcg vcg 0 pwl(0 0 2u 1.0 2.2u 1.1)", "vcg vcg 0 pwl(0 0 2u 1.0 2.7u 1.1)")
    results.append(check("vcg the later, 0.623 us", run_deck(slow_vcg)[0], {"bias_startup_us": 0.623}, 0.001))
    overshoot = base.replace("vbias vbias 0 pwl(0 0 2u 0.6 2.5u 0.7)",
                             "vbias vbias 0 pwl(0 0 2u 0.6 2.3u 0.75 2.6u 0.7)")
    results.append(check("vbias overshoots and returns, 0.558 us", run_deck(overshoot)[0],
                         {"bias_startup_us": 0.558}, 0.001))
    early = base.replace("vbias vbias 0 pwl(0 0 2u 0.6 2.5u 0.7)", "vbias vbias 0 pwl(0 0 1.5u 0.7)").replace(
        "vcg vcg 0 pwl(0 0 2u 1.0 2.2u 1.1)", "vcg vcg 0 pwl(0 0 1.5u 1.1)")
    results.append(check("both settled before the ramp's end, 0", run_deck(early)[0], {"bias_startup_us": 0}, 0.001))

    late = base.replace("vbias vbias 0 pwl(0 0 2u 0.6 2.5u 0.7)", "vbias vbias 0 pwl(0 0 2u 0.6 2.9u 0.7)").replace(
        "set bias_final_at = 2.79u", "set bias_final_at = 3.2u")
    results.append(check("vbias still settling past the reset's release, 0.837 us", run_deck(late)[0],
                         {"bias_startup_us": 0.837}, 0.001))

    # No vcg: no figure
    missing = base.replace("let sig_vcg = v(vcg)", "")
    results.append(fails_cleanly("missing vcg fails the run", missing, "bias_startup_us"))
    return results


def noise_cases():
    base = load_case("noise_measure_known.sp")
    results = []

    # Known answers: 1 + (T/290)(Rs/Rload) at 300.15 K
    print("noise figure measure")
    results.append(check("50 ohm load, 3.086 dB", run_deck(base)[0], {"nf_db": 3.0856}, 0.001))
    half = base.replace("rload rf_in 0 50", "rload rf_in 0 25")
    results.append(check("25 ohm load, 4.872 dB", run_deck(half)[0], {"nf_db": 4.8717}, 0.001))
    double = base.replace("rload rf_in 0 50", "rload rf_in 0 100")
    results.append(check("100 ohm load, 1.811 dB", run_deck(double)[0], {"nf_db": 1.8113}, 0.001))

    # No noise analysis: no figure
    missing = base.replace("noise v(rf_in) vsource lin 1 2.44G 2.44G", "op")
    results.append(fails_cleanly("no noise analysis fails the run", missing, "nf_db"))
    return results


def iip3_cases():
    base = load_case("iip3_measure_known.sp")
    results = []

    # Known answers: tone level plus half the fundamental-to-product ratio
    print("IIP3 measure")
    results.append(check("products 40 dB down, -5 dBm", run_deck(base)[0], {"iip3_dbm": -5.0}, 0.01))
    lopsided = base.replace(".param amp1=1 amp2=1 amp3=0.01 amp4=0.01", ".param amp1=1 amp2=1 amp3=0.04 amp4=0.01")
    results.append(check("one product 4 times larger, -8.01 dBm", run_deck(lopsided)[0], {"iip3_dbm": -8.0103}, 0.01))
    other = base.replace(".param amp1=1 amp2=1 amp3=0.01 amp4=0.01", ".param amp1=1 amp2=1 amp3=0.01 amp4=0.04")
    results.append(check("the other product 4 times larger, -8.01 dBm", run_deck(other)[0], {"iip3_dbm": -8.0103}, 0.01))
    doubled = base.replace(".param amp1=1 amp2=1", ".param amp1=2 amp2=2")
    results.append(check("tones twice as large, -2 dBm", run_deck(doubled)[0], {"iip3_dbm": -1.9897}, 0.01))

    # No record: no figure
    missing = base.replace("let record = v(out)[0, samples - 1]", "")
    results.append(fails_cleanly("missing record fails the run", missing, "iip3_dbm"))
    return results


def sparam_cases():
    sys.path.insert(0, HERE)
    import sparam_expected

    base = load_case("sparam_measure_known.sp")
    results = []

    # Known answers from the closed forms, with the worst points at either end
    print("S-parameter measures")
    variants = (("plain divider, flat K", {}, base),
                ("shunt inductor: least K at 10 GHz, resonance under the band", {"l2": 5e-9},
                 base.replace("rshunt a 0 {r2}", "rshunt a shunt {r2}\nlshunt shunt 0 5n")),
                ("shunt capacitor: least K at 0.1 GHz, resonance in the band", {"c2": 2e-12},
                 base.replace("rshunt a 0 {r2}", "rshunt a shunt {r2}\ncshunt shunt 0 2p")))
    for name, values, text in variants:
        expected = sparam_expected.figures(**values)
        results.append(check(name, run_deck(text)[0], expected, 0.001))

    # No second port: no figures
    missing = base.replace("vport2 p2 0 dc 0 ac 0 portnum 2 z0 50", "rport2 p2 0 50")
    results.append(fails_cleanly("a missing port fails the run", missing, "k_min"))
    return results


def comparator_cases():
    results = []

    # Trip point between the last low and high drain differences
    print("comparator measures")
    base = load_case("comparator_measure_known.sp")
    results.append(check("trip 2 mV over a 100 mV step", run_deck(base)[0],
                         {"trip_mv": 102, "trip_error_pct": 2.0}, 0.001))
    under = base.replace("set drain_low = 0.101", "set drain_low = 0.097").replace(
        "set drain_high = 0.103", "set drain_high = 0.099")
    results.append(check("trip 2 mV under the step", run_deck(under)[0], {"trip_error_pct": -2.0}, 0.001))
    results.append(fails_cleanly("a missing bracket fails the run",
                                 base.replace("set drain_high = 0.103", ""), "trip_error_pct"))

    # Kickback and resolution of one decision
    kick = load_case("comparator_kick_known.sp")
    results.append(check("drain moves 0.5 mV, decision in 5 ns", run_deck(kick)[0],
                         {"kickback_mv": 0.5, "resolve_ns": 5.0, "unresolved_sides": 0}, 0.001))
    taps = kick.replace("14n 0.1003 40n 0.1003", "14n 0.1008 40n 0.1008")
    results.append(check("tap moves 0.8 mV, more than the drain", run_deck(taps)[0], {"kickback_mv": 0.8}, 0.001))
    other_side = kick.replace("vlatch sig_latch 0 pwl(0 0 10n 0 20n 1.2 40n 1.2)",
                              "vlatch sig_latch 0 pwl(0 0 10n 0 20n -1.2 40n -1.2)").replace("set side = 1", "set side = -1")
    results.append(check("the other side decides alike", run_deck(other_side)[0],
                         {"kickback_mv": 0.5, "resolve_ns": 5.0}, 0.001))
    stuck = kick.replace("vlatch sig_latch 0 pwl(0 0 10n 0 20n 1.2 40n 1.2)", "vlatch sig_latch 0 0.1")
    results.append(check("a latch that never decides counts as unresolved", run_deck(stuck)[0],
                         {"unresolved_sides": 1, "kickback_mv": 0}, 0.001))
    return results


def replica_cases():
    results = []

    # Ratio over the codes and the drains' offset
    print("replica measures")
    base = load_case("replica_measure_known.sp")
    results.append(check("rising ratio, least step 0.005", run_deck(base)[0],
                         {"ratio_code0": 0.6, "ratio_code31": 1.22, "ratio_least_step": 0.005,
                          "ratio_monotonic": 1, "drain_offset_max_mv": 7.75}, 0.001))
    high = base.replace("let sig_drain_offset[5] = 0.004", "let sig_drain_offset[5] = 0.009")
    results.append(check("largest offset above the taps", run_deck(high)[0], {"drain_offset_max_mv": 9.0}, 0.001))
    falling = base.replace("let sig_ratio[21] = sig_ratio[20] + 0.005", "let sig_ratio[21] = sig_ratio[20] - 0.001")
    results.append(check("one falling step", run_deck(falling)[0],
                         {"ratio_least_step": -0.001, "ratio_monotonic": 0}, 0.001))
    results.append(fails_cleanly("a missing ratio fails the run",
                                 base.replace("let sig_ratio = 0.6 + 0.02*codes", ""), "ratio_monotonic"))
    return results


def loop_cases():
    results = []

    # Middlebrook's loop gain from two injections made out of a known T(s)
    print("common-mode loop measures")
    base = load_case("cm_loop_measure_known.sp")
    results.append(check("two poles, 52.56 degrees and 40 dB", run_deck(base)[0],
                         {"phase_margin_deg": 52.558, "loop_gain_least_db": 40.0, "drain_offset_worst_mv": 7.5,
                          "codes_measured": 1},
                         0.0005))
    two = load_case("cm_loop_two_codes.sp")
    results.append(check("worst of two codes, weaker loop last", run_deck(two)[0],
                         {"phase_margin_deg": 43.647, "loop_gain_least_db": 33.979, "drain_offset_worst_mv": 12,
                          "codes_measured": 2},
                         0.0005))
    first = "let loop_true = 100/((1 + s/(2*pi*1e6))*(1 + s/(2*pi*1e8)))"
    second = "let loop_true = 50/((1 + s/(2*pi*1e6))*(1 + s/(2*pi*3e7)))"
    swapped = two.replace(first, "FIRST").replace(second, first).replace("FIRST", second)
    swapped = swapped.replace("set loop_offset_mv = 12", "set loop_offset_mv = 4X").replace(
        "set loop_offset_mv = 4\n", "set loop_offset_mv = 12\n").replace("4X", "4")
    results.append(check("worst of two codes, weaker loop first", run_deck(swapped)[0],
                         {"phase_margin_deg": 43.647, "loop_gain_least_db": 33.979, "drain_offset_worst_mv": 12},
                         0.0005))
    missing = base.replace("let loop_tv = (loop_true*(loop_ti + 2) + 1)/(loop_ti - loop_true)", "")
    figures, log = run_deck(missing)
    ok = ("phase_margin_code16" not in figures and figures.get("codes_measured") == 0
          and re.search(r"error", log, re.I) is not None)
    print(f"{'pass' if ok else 'FAIL'}  a missing injection gives no margin and counts no code")
    results.append(ok)
    return results


def modes_gain_line(gains):
    """Piecewise-linear gain of the sixteen 25 ns windows, in dB."""
    points = [f"0 {10 ** (gains[0] / 20):.6g}"]
    for index, gain in enumerate(gains):
        level = 10 ** (gain / 20)
        points.append(f"{index * 25 + 1}n {level:.6g} {index * 25 + 23}n {level:.6g}")
    return "vgain gain 0 pwl(" + " ".join(points) + ")"


def modes_cases():
    base = load_case("modes_measure_known.sp")
    gains = [20, 10, 5.5, 4.6, 4.2, 4.0, 10, 15, 19.8, 20.3, 20.1, 19.0, 19.7, 20.2, 19.4, 20.0]
    results = []

    # Known answers: window gains, settling from each change, bypass power and pd current
    print("mode-change measures")
    results.append(check("window gains, settling, power and pd current", run_deck(base)[0], {
        "amplifying_gain_db": 20, "bypass_mode_gain_db": 4, "bypass_enter_us": 0.5, "bypass_exit_us": 1.5,
        "wake_us": 5, "bypass_power_mw": 0.96, "pd_reference_ua": 0.3, "pd_current_ua": 0.8}, 0.002))

    # Wake windows in the other order: the window out of band comes first
    reordered = gains[:11] + [20.2, 19.4, 19.7, 19.9, 20.0]
    text = re.sub(r"^vgain .*$", modes_gain_line(reordered), base, flags=re.M)
    results.append(check("wake out of band early, settles from the third window", run_deck(text)[0],
                         {"wake_us": 2, "bypass_enter_us": 0.5}, 0.002))

    # Twice the bypass current, a tenth of the supply's pd current, the reference's alone
    text = base.replace("100.1n 0.8m 200n 0.8m", "100.1n 1.6m 200n 1.6m").replace(
        "250.1n 0.5u 350n 0.5u", "250.1n 0.05u 350n 0.05u")
    results.append(check("twice the bypass current, a tenth of the supply's pd current", run_deck(text)[0],
                         {"bypass_power_mw": 1.92, "pd_current_ua": 0.35}, 0.002))
    text = base.replace("250.1n 0.5u 350n 0.5u", "250.1n 0 350n 0")
    results.append(check("the reference's pd current alone", run_deck(text)[0], {"pd_current_ua": 0.3}, 0.002))

    # An exit that never returns within 0.5 dB prints no figure
    stuck = gains[:6] + [10, 15, 19.2, 19.3, 19.4] + gains[11:]
    figures, log = run_deck(re.sub(r"^vgain .*$", modes_gain_line(stuck), base, flags=re.M))
    ok = "bypass_exit_us" not in figures and "wake_us" in figures and "never back" in log
    print(f"{'pass' if ok else 'FAIL'}  an exit that never settles prints no figure")
    results.append(ok)

    # A wake that never returns within 0.5 dB prints no figure either
    stuck = gains[:11] + [19.0, 19.2, 19.3, 19.4, 19.4]
    figures, log = run_deck(re.sub(r"^vgain .*$", modes_gain_line(stuck), base, flags=re.M))
    ok = "wake_us" not in figures and "bypass_exit_us" in figures and "never back" in log
    print(f"{'pass' if ok else 'FAIL'}  a wake that never settles prints no figure")
    results.append(ok)

    # No supply current: no power figures
    results.append(fails_cleanly("a missing supply current fails the run",
                                 base.replace("let sig_idd = i(vdd)", ""), "pd_current_ua"))

    # No reference current: no pd current
    results.append(fails_cleanly("a missing reference current fails the run",
                                 base.replace("let sig_iref = i(vref)", ""), "pd_current_ua"))
    return results


def main():
    base = load_case("whole_measure_known.sp")
    results = []
    print("whole-circuit measures")

    # Known answers
    figures, _ = run_deck(base)
    results.append(check("whole figures, known signals", figures, {
        "done_cycles": 43, "code": 22, "code_error_lsb": 1, "power_mw": 6,
        "gm1_ms": 40, "gm_error_pct": -5, "rf_gain_db": 20, "bias_startup_us": 0.465}))

    # Reverse the code bits and the reference
    reversed_bits = base
    for bit, level in (("vc4 c4 0", "0"), ("vc3 c3 0", "1.2"), ("vc2 c2 0", "1.2"), ("vc1 c1 0", "0"), ("vc0 c0 0", "1.2")):
        reversed_bits = re.sub(rf"^{bit} \S+$", f"{bit} {level}", reversed_bits, flags=re.M)
    reversed_bits = reversed_bits.replace("set reference_code = 21", "set reference_code = 15")
    figures, _ = run_deck(reversed_bits)
    results.append(check("code bits in the other order", figures, {"code": 13, "code_error_lsb": 2}))

    # Halve the conductance and raise the gate swing
    halved = base.replace("rprobe vgs 0 25", "rprobe vgs 0 50").replace("- 0.6/25", "- 0.6/50")
    halved = halved.replace("sin(0.55 30m", "sin(0.55 15m")
    figures, _ = run_deck(halved)
    results.append(check("half the conductance, half the gain", figures, {"gm1_ms": 20, "rf_gain_db": 14}, 0.02))

    # Done never rises: the cycle count must not be printed
    missing = base.replace("vdone done 0 pwl(0 0 5.3u 0 5.301u 1.2)", "vdone done 0 0")
    figures, log = run_deck(missing)
    ok = "done_cycles" not in figures and re.search(r"error", log, re.I) is not None
    print(f"{'pass' if ok else 'FAIL'}  missing done fails the run")
    results.append(ok)

    # Garbled probe: no current through the probe gives no gm
    garbled = base.replace("let sig_ids = -i(vprobe) - 0.6/25", "let sig_ids = 0*v(vgs)")
    figures, log = run_deck(garbled)
    ok = not (0.5 < abs(figures.get("gm1_ms", 0.0)) < 1e3)
    print(f"{'pass' if ok else 'FAIL'}  probe with no current gives no gm")
    results.append(ok)

    results += bias_startup_cases(base)
    results += noise_cases()
    results += iip3_cases()
    results += sparam_cases()
    results += comparator_cases()
    results += replica_cases()
    results += loop_cases()
    results += modes_cases()

    passed = sum(1 for result in results if result)
    print(f"measures: {passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
