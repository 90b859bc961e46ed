#!/usr/bin/env python3
# Mulra model bench

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402

# Design ratios of bias_trim and lna_core: M_REF is ten 2 um legs, M_FIX ten more,
# PB is 14 times PD, and M1 is 8 times MB.
DESIGN = {"reference_legs": 10, "pmos_ratio": 14, "mirror_ratio": 8, "fixed_legs": 10, "half_leg": 0.5}

# Comparator at its nominal decision: no offset, and an input noise estimated
# from the StrongARM's input pairs (not simulated, because transient ngspice is noiseless).
SENSE = {"offset_mv": 0.0, "noise_mv": 0.3}

MODEL_FIGURES = ("model_code", "model_cycles", "model_cal_sat", "model_i1_ma", "model_gm_ms", "model_gain_db",
                 "model_nf_db")


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    root = os.getcwd()
    run_dir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (run_dir and header and netlist):
        fail("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    seed = os.environ.get("SIGNOFF_SEED") or "1"

    # Write the block deck behind the corner's header and cells
    with open(os.path.join(root, "model", "model_blocks.sp")) as file:
        template = file.read().splitlines()
    deck = os.path.join(run_dir, "model_blocks.sp")
    with open(deck, "w") as file:
        file.write("\n".join([template[0], f".include {header}", f".include {netlist}"] + template[1:]) + "\n")

    # Simulate the blocks
    print("model bench: simulating the replica and the core", flush=True)
    log = os.path.join(run_dir, "model_blocks.log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=output, stderr=subprocess.STDOUT)
    with open(log) as file:
        lines = file.read().splitlines()
    errors = [line for line in lines if line.lower().startswith("error") or "simulation interrupted" in line.lower()]
    if result.returncode != 0 or errors:
        fail(f"ngspice failed ({result.returncode}): {errors[:3]}")
    try:
        blocks = model_fit.parse_blocks(lines)
    except model_fit.BlockError as error:
        fail(str(error))

    # Fit the core and write the parameters
    held_i1 = blocks["held_i1_ma"]
    core_params, residuals = model_fit.fit_core(blocks["core"], held_i1)
    print(f"model bench: fit residuals gm {residuals['gm_pct']:.2f}%, gain {residuals['gain_db']:.3f} dB, "
          f"NF {residuals['nf_db']:.3f} dB", flush=True)
    params = os.path.join(run_dir, "model.params")
    model_fit.write_params(params, blocks, DESIGN, core_params, SENSE)

    # Run the model in Icarus with the logic unchanged
    print("model bench: running the model", flush=True)
    compiled = os.path.join(run_dir, "mulra_model.vvp")
    sources = [os.path.join(root, path) for path in ("rtl/mulra_cal.sv", "model/mulra_sense.sv",
                                                     "model/mulra_model.sv")]
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "mulra_model", "-o", compiled] + sources,
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        fail(f"iverilog failed: {compile_run.stderr.strip()}")
    model_run = subprocess.run(["vvp", "-n", compiled, f"+params={params}", f"+seed={seed}"],
                               capture_output=True, text=True)
    with open(os.path.join(run_dir, "model.log"), "w") as file:
        file.write(model_run.stdout + model_run.stderr)
    if model_run.returncode != 0 or "FATAL" in model_run.stdout + model_run.stderr:
        fail(f"the model failed: {(model_run.stdout + model_run.stderr).strip()[-400:]}")
    try:
        model = model_fit.parse_model(model_run.stdout.splitlines(), MODEL_FIGURES)
    except model_fit.BlockError as error:
        fail(str(error))

    # Compare with the transistors
    gain_error = model["model_gain_db"] - blocks["transistor_gain_db"]
    print(f"model_code = {int(model['model_code'])}")
    print(f"transistor_code = {blocks['held_code']}")
    print(f"model_cycles = {int(model['model_cycles'])}")
    print(f"model_i1_ma = {model['model_i1_ma']:.4f}")
    print(f"transistor_i1_ma = {held_i1:.4f}")
    print(f"model_gm_ms = {model['model_gm_ms']:.3f}")
    print(f"model_nf_db = {model['model_nf_db']:.4f}")
    print(f"model_gain_db = {model['model_gain_db']:.4f}")
    print(f"transistor_gain_db = {blocks['transistor_gain_db']:.4f}")
    print(f"gain_error_signed_db = {gain_error:.4f}")
    print(f"gain_error_db = {abs(gain_error):.4f}")


if __name__ == "__main__":
    main()
