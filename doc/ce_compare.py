#!/usr/bin/env python3
"""Match and noise at tt with and without Ce"""
import re
import shutil
import subprocess
from pathlib import Path

import sys

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "ce_compare"
DESIGN_LG, DESIGN_LS = 5.645, 0.978
M1_COUNT, M1_WIDTH_UM = 16, 8.0
CE_SIDE_UM = 19.03

sys.path.insert(0, str(ROOT / "sizing"))
import device_fit  # noqa: E402
import lna_model  # noqa: E402
import size_lna  # noqa: E402


def figures(text):
    return {k: float(v) for k, v in re.findall(r"^(\w+) += (\S+)$", text, re.M)
            if re.fullmatch(r"[-+0-9.eE]+", v)}


def deck(bench, cells, lg, ls, control=None):
    """A copy of a signoff deck with other cells and inductors; control replaces its analysis."""
    text = (WORK / "signoff" / "spec" / bench / "tt" / "run.sp").read_text()
    text = text.replace(".include cells.spice", f".include {cells}")
    text = text.replace(f"inductor_q10 lval={DESIGN_LG}n", f"inductor_q10 lval={lg}n")
    text = text.replace(f"inductor_q10 lval={DESIGN_LS}n", f"inductor_q10 lval={ls}n")
    if control:
        start = text.index("sp lin 17 2.40G")
        text = text[:start] + control + text[text.index(".endc", start):]
    path = WORK / "case.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=WORK, capture_output=True, text=True, check=True)
    return figures(result.stdout)


def input_error(cells, lg, ls):
    control = ("sp lin 1 2.44G 2.44G\nlet z = 50*(1+s_1_1)/(1-s_1_1)\n"
               "let zr = real(z)\nlet zi = imag(z)\nprint zr zi\n")
    found = deck("sparam", cells, lg, ls, control)
    return np.array([found["zr"] - 50, found["zi"]])


def tune(cells, lg, ls):
    x = np.array([lg, ls])
    for _ in range(10):
        error = input_error(cells, *x)
        if np.all(np.abs(error) < 0.5):
            return x
        jacobian = np.zeros((2, 2))
        for k, step in enumerate((0.2, 0.02)):
            moved = x.copy()
            moved[k] += step
            jacobian[:, k] = (input_error(cells, *moved) - error) / step
        x = np.maximum(x - np.linalg.solve(jacobian, error), [0.5, 0.01])
    raise SystemExit("re-tuning without Ce did not reach 50 ohm within 0.5 ohm")


def predicted(technology, ce, lg, ls, current_ma, gain_db):
    """Zin, Zopt and NF from the sizing script's equations, with Cgd and the losses of Lg, Ls and the gate."""
    device = lna_model.device_model(technology, M1_COUNT, M1_WIDTH_UM, current_ma)
    surroundings = lna_model.Surroundings(gain_db=gain_db)
    network = lna_model.Network(device, ce, ls * 1e-9, lg * 1e-9, surroundings,
                                2 * np.pi * technology["frequency_hz"], technology["temperature_c"] + 273.15)
    return network.input_impedance(), network.noise_parameters()[2], 10 * np.log10(network.noise_factor())


def main():
    # Run the benches, then copies of their decks without Ce; Lg and Ls are re-tuned to 50 ohm at 2.44 GHz
    print("running ac, noise and sparam at tt", flush=True)
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    subprocess.run(["signoff", "sim", "signoff/mulra.toml", "ac", "noise", "sparam", "--corner", "tt",
                    "--out", str(WORK / "signoff")], cwd=ROOT, check=True, capture_output=True)
    run_dir = WORK / "signoff" / "spec" / "sparam" / "tt"
    shutil.copy(WORK / "signoff" / "spice" / ".spiceinit", WORK / ".spiceinit")
    cells = (run_dir / "cells.spice").read_text()
    (WORK / "with_ce.spice").write_text(cells)
    without = [line for line in cells.splitlines() if not line.startswith("XCe ")]
    if len(without) != len(cells.splitlines()) - 1:
        raise SystemExit("Ce not found once in the lna_core netlist")
    (WORK / "without_ce.spice").write_text("\n".join(without) + "\n")

    print("re-tuning Lg and Ls without Ce", flush=True)
    lg, ls = tune("without_ce.spice", 16.0, 0.13)
    rows = []
    for label, cells_file, l_g, l_s in (("with Ce", "with_ce.spice", DESIGN_LG, DESIGN_LS),
                                         ("without Ce", "without_ce.spice", lg, ls)):
        found = {}
        for bench in ("ac", "noise", "sparam"):
            found.update(deck(bench, cells_file, l_g, l_s))
        zin = input_error(cells_file, l_g, l_s) + [50, 0]
        rows.append((label, l_g, l_s, found, zin))

    # Compare with the equations, at the current and gain that each bench found
    technology_file = ROOT / "build" / "sizing" / "tt" / "technology.json"
    if not technology_file.is_file():
        technology_file = size_lna.fit("tt", technology_file.parent)
    technology = device_fit.read_technology(technology_file)
    ce_design = (1.5e-3 * CE_SIDE_UM ** 2 + 4e-5 * 4 * CE_SIDE_UM) * 1e-12
    for label, l_g, l_s, found, zin in rows:
        ce = ce_design if label == "with Ce" else 0.0
        zin_model, zopt_model, nf_model = predicted(technology, ce, l_g, l_s, found["i1_ma"], found["gain_db"])
        zopt = complex(found["zopt_real"], found["zopt_imag"])
        print(f"{label}: Lg {l_g:.2f} nH, Ls {l_s:.3f} nH, Lg loss {2 * np.pi * 2.44 * l_g / 10:.1f} ohm, "
              f"code {found['trim_code']:.0f}, I1 {found['i1_ma']:.2f} mA, gain {found['gain_db']:.2f} dB, "
              f"S11 worst {found['s11_max_db']:.1f} dB, K min {found['k_min']:.1f}")
        print(f"  simulated: Zin {zin[0]:.1f}{zin[1]:+.1f}j ohm, Zopt {zopt.real:.1f}{zopt.imag:+.1f}j ohm, "
              f"|Gamma_opt| {found['gamma_opt']:.3f}, resonance {found.get('input_resonance_ghz', float('nan')):.4f} GHz, "
              f"NF {found['nf_db']:.2f} dB")
        print(f"  equations: Zin {zin_model.real:.1f}{zin_model.imag:+.1f}j ohm, "
              f"Zopt {zopt_model.real:.1f}{zopt_model.imag:+.1f}j ohm, NF {nf_model:.2f} dB")


if __name__ == "__main__":
    main()
