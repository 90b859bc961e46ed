#!/usr/bin/env python3
"""Model bench tests"""
import math
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_fit  # noqa: E402

# Equations behind tests/cases/model_blocks_known.log
KNOWN_CORE = {"gm_ref_ms": 40.0, "gm_slope": 0.5, "gm_bend": -0.05, "z_t_ohm": 1000.0, "r_deg_ohm": 100.0,
              "f_fixed": 0.2, "g_channel_ms": 12.0}


def report(name, ok, detail=""):
    print(f"{'pass' if ok else 'FAIL'}  {name}" + (f": {detail}" if detail and not ok else ""))
    return ok


def known_log():
    with open(os.path.join(CASES, "model_blocks_known.log")) as file:
        return file.read().splitlines()


def refused(name, lines):
    """A garbled or short log must raise BlockError."""
    try:
        model_fit.parse_blocks(lines)
    except model_fit.BlockError as error:
        return report(name, True, str(error))
    return report(name, False, "accepted")


def parse_cases():
    results = []
    blocks = model_fit.parse_blocks(known_log())
    results.append(report("blocks: held code, reference and gain read",
                          blocks["held_code"] == 9 and blocks["reference_ua"] == 20
                          and abs(blocks["transistor_gain_db"] - 18.0618) < 1e-9))
    results.append(report("blocks: 32 replica codes and 5 core codes",
                          len(blocks["replica"]) == 32 and len(blocks["core"]) == 5
                          and blocks["replica"][31] == (207.0, 100.0)))

    lines = known_log()
    results.append(refused("blocks: a missing replica code fails",
                           [line for line in lines if "replica code 17 " not in line]))
    results.append(refused("blocks: a garbled value fails",
                           [line.replace("drain_mv 137", "drain_mv 1.3e7x") for line in lines]))
    results.append(refused("blocks: nan fails",
                           [line.replace("reference_ua 20", "reference_ua nan") for line in lines]))
    results.append(refused("blocks: a short core line fails",
                           [line.replace(" nf_db 2.0864", "") for line in lines]))
    results.append(refused("blocks: no transistor gain fails",
                           [line for line in lines if "transistor_gain_db" not in line]))

    # Bypass blocks: complex parts in place, and every line needed once
    bypass = blocks["bypass"]
    results.append(report("blocks: bypass network read with its signs",
                          bypass["lg_ohm"] == 10 + 100j and bypass["shunt_ms"] == 1 + 12j
                          and bypass["series_ohm"] == 15 - 16j and bypass["tank_ohm"] == 170 + 70j
                          and bypass["mixer"] == 0.95 + 0.01j and blocks["transistor_bypass_gain_db"] == 3.5
                          and blocks["bypass_nf_db"] == 4.5, str(bypass)))
    results.append(refused("blocks: a missing series block fails",
                           [line for line in lines if "bypass_series_ohm" not in line]))
    results.append(refused("blocks: no transistor bypass gain fails",
                           [line for line in lines if "bypass_gain_db" not in line]))
    results.append(refused("blocks: a garbled tank value fails",
                           [line.replace("bypass_tank_ohm 170 70", "bypass_tank_ohm 1.7e2x 70") for line in lines]))
    results.append(refused("blocks: a bypass block with one part fails",
                           [line.replace("bypass_shunt_ms 1 12", "bypass_shunt_ms 1") for line in lines]))
    results.append(refused("blocks: a doubled bypass block fails",
                           lines + ["block bypass_lg_ohm 10 100"]))
    return results


def fit_cases():
    results = []
    blocks = model_fit.parse_blocks(known_log())
    params, residuals = model_fit.fit_core(blocks["core"], 4.368)
    problems = [f"{name} {params[name]:.5g} against {value}" for name, value in KNOWN_CORE.items()
                if abs(params[name] - value) > 0.01 * max(abs(value), 0.1)]
    results.append(report("fit: known gm, gain and noise equations recovered", not problems, "; ".join(problems)))
    results.append(report("fit: residuals under 0.01 dB and 0.1%",
                          residuals["gain_db"] < 0.01 and residuals["nf_db"] < 0.01 and residuals["gm_pct"] < 0.1,
                          str(residuals)))

    # Halve the gain at every point: z_t must halve and r_deg stay
    halved = [dict(point, gain_db=point["gain_db"] - 20 * math.log10(2)) for point in blocks["core"]]
    params_half, _ = model_fit.fit_core(halved, 4.368)
    results.append(report("fit: a factor of 2 in gain halves z_t",
                          abs(params_half["z_t_ohm"] / params["z_t_ohm"] - 0.5) < 0.005
                          and abs(params_half["r_deg_ohm"] / params["r_deg_ohm"] - 1) < 0.005))

    # Gain falling with gm is refused
    falling = [dict(point, gain_db=-point["gain_db"]) for point in blocks["core"]]
    try:
        model_fit.fit_core(falling, 4.368)
        results.append(report("fit: gain falling with gm fails", False, "accepted"))
    except model_fit.BlockError:
        results.append(report("fit: gain falling with gm fails", True))
    return results


def run_model(params_text):
    """Compile and run the model on a parameter file; return its exit code and output."""
    with tempfile.TemporaryDirectory() as work:
        params = os.path.join(work, "model.params")
        with open(params, "w") as file:
            file.write(params_text)
        compiled = os.path.join(work, "model.vvp")
        sources = [os.path.join(ROOT, path) for path in ("rtl/mulra_cal.sv", "model/mulra_sense.sv",
                                                         "model/mulra_model.sv")]
        build = subprocess.run(["iverilog", "-g2012", "-s", "mulra_model", "-o", compiled] + sources,
                               capture_output=True, text=True)
        if build.returncode != 0:
            return build.returncode, build.stderr
        result = subprocess.run(["vvp", "-n", compiled, f"+params={params}"], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def model_cases():
    results = []
    with open(os.path.join(CASES, "model_known.params")) as file:
        text = file.read()

    # Drain difference 5 code + 52 mV against a 100 mV step: the search ends at code 9, so
    # I1 = 8 * 14 * 2 uA * 19.5 = 4.368 mA, gm = 40 mS, A = 40 / 5, F = 1.5.
    status, output = run_model(text)
    try:
        figures = model_fit.parse_model(output.splitlines(), ("model_code", "model_i1_ma", "model_gm_ms",
                                                              "model_gain_db", "model_nf_db"))
    except model_fit.BlockError as error:
        results.append(report("model: known calibration and figures", False, str(error)))
        figures = None
    if figures is not None:
        expected = {"model_code": 9, "model_i1_ma": 4.368, "model_gm_ms": 40.0,
                    "model_gain_db": 20 * math.log10(8), "model_nf_db": 10 * math.log10(1.5)}
        problems = [f"{name} {figures[name]} against {value:.4f}" for name, value in expected.items()
                    if abs(figures[name] - value) > 2e-3 * max(abs(value), 1)]
        results.append(report("model: known calibration and figures", status == 0 and not problems,
                              "; ".join(problems)))

    # Mode table: the wake and a search with the bypass pin high keep code 9
    status, output = run_model(text)
    names = ("model_code_in_bypass", "model_wake_code", "model_wake_done")
    figures = model_fit.parse_model(output.splitlines(), names) if status == 0 else {}
    results.append(report("model: wake and bypass search hold code 9",
                          [figures.get(name) for name in names] == [9, 9, 1], output[-300:]))
    rows = [line for line in output.splitlines() if line.startswith("mode ")]
    paths = {" ".join(line.split()[1:7]): " ".join(line.split()[15:]).split(" gain")[0] for line in rows}
    expected_rows = {"pd 0 bypass 0 done 0": "no RF path", "pd 0 bypass 1 done 0": "bypass",
                     "pd 0 bypass 0 done 1": "amplifying", "pd 0 bypass 1 done 1": "bypass",
                     "pd 1 bypass 0 done 1": "powered down", "pd 1 bypass 1 done 1": "powered down"}
    missing = [key for key, path in expected_rows.items() if paths.get(key) != path]
    results.append(report("model: every row of the mode table takes its path", not missing, str(missing)))

    # Bypass network on known answers: Lg in series resonance with the series path into 100 ohm
    # passes the pin's voltage whole; a swapped sign, a halved mixer ratio, and a shunt of 100 ohm
    # behind 100 ohm of Lg (a third of the pin's voltage, then a quarter with twice the shunt or
    # 0.4 with twice the tank) move it.
    resistive = {"bypass_lg_ohm_re 0": "bypass_lg_ohm_re 100", "bypass_lg_ohm_im 100": "bypass_lg_ohm_im 0",
                 "bypass_shunt_ms_re 0": "bypass_shunt_ms_re 10", "bypass_series_ohm_im -100":
                 "bypass_series_ohm_im 0"}
    cases = (("series resonance passes 0 dB", {}, 0.0),
             ("a swapped series sign gives 1/sqrt(5)", {"bypass_series_ohm_im -100": "bypass_series_ohm_im 100"},
              20 * math.log10(1 / math.sqrt(5))),
             ("half the mixer ratio gives -6.02 dB", {"bypass_mixer_re 1": "bypass_mixer_re 0.5"},
              20 * math.log10(0.5)),
             ("a 10 mS shunt behind 100 ohm gives 1/3", resistive, 20 * math.log10(1 / 3)),
             ("a 20 mS shunt gives 1/4", dict(resistive, **{"bypass_shunt_ms_re 0": "bypass_shunt_ms_re 20"}),
              20 * math.log10(1 / 4)),
             ("a 200 ohm tank gives 0.4", dict(resistive, **{"bypass_tank_ohm_re 100": "bypass_tank_ohm_re 200"}),
              20 * math.log10(0.4)))
    for name, changes, expected in cases:
        changed = text
        for old, new in changes.items():
            changed = changed.replace(old + "\n", new + "\n")
        status, output = run_model(changed)
        figures = model_fit.parse_model(output.splitlines(), ("model_bypass_gain_db",)) if status == 0 else {}
        gain = figures.get("model_bypass_gain_db", float("nan"))
        results.append(report(f"model: bypass, {name}", abs(gain - expected) < 1e-3,
                              f"{gain} dB against {expected:.4f} dB"))

    # Comparator offset of +5 mV moves the crossing one code down
    status, output = run_model(text.replace("offset_mv 0", "offset_mv 5"))
    figures = model_fit.parse_model(output.splitlines(), ("model_code",)) if status == 0 else {}
    results.append(report("model: an offset of 5 mV holds code 8", figures.get("model_code") == 8, output[-200:]))

    # Missing, doubled and garbled parameters stop the model
    for name, broken in (("a missing parameter", text.replace("g_channel_ms 12\n", "")),
                         ("a missing bypass part", text.replace("bypass_mixer_im 0\n", "")),
                         ("a doubled parameter", text + "z_t_ohm 1000\n"),
                         ("an unknown parameter", text + "z_load_ohm 1000\n"),
                         ("a garbled value", text.replace("z_t_ohm 1000", "z_t_ohm one"))):
        status, output = run_model(broken)
        results.append(report(f"model: {name} fails", status != 0, output[-200:]))
    return results


def main():
    results = parse_cases() + fit_cases() + model_cases()
    failed = results.count(False)
    print(f"model tests: {len(results) - failed} of {len(results)} passed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
