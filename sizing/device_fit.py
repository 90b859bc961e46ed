"""sg13_lv_nmos noise and small-signal fits"""

import json
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
FREQUENCY = 2.44e9
Z0 = 50.0
VDS = 0.5
FINGER_UM = 2.0

CORNERS = {
    "tt": ("mos_tt", 27.0),
    "slow": ("mos_ss", 85.0),
    "fast": ("mos_ff", -40.0),
    "slow_cold": ("mos_ss", -40.0),
}

# Sweep grid: one instance each, noise and capacitances at L = 0.13 um, gm and gd0 also over L
NOISE_WIDTHS_UM = (8.0, 16.0, 32.0, 64.0)
LENGTHS_UM = (0.13, 0.18, 0.25)
GATE_VOLTAGES = tuple(round(0.475 + 0.025 * k, 3) for k in range(12))

# Points outside this current density stay out of the fits (uA/um)
DENSITY_RANGE = (15.0, 70.0)

DC_FIELDS = ("l_um", "w_um", "vgs", "id", "id_gate_up", "id_gate_down", "id_drain_up", "id_drain_down",
             "id_zero_up", "id_zero_down")
DC_STEP = 0.002
CE_FIELDS = ("farad",)
SP_FIELDS = ("l_um", "w_um", "vgs", "y11r", "y11i", "y12r", "y12i", "y21r", "y21i", "y22r", "y22i",
             "nfmin_db", "rn", "soptr", "sopti", "cy11", "cy12r", "cy12i", "cy22")


MONOMIALS = ("gm", "gd0", "gamma", "beta", "c_magnitude", "cgs", "cgd", "rgs", "gds")


class SweepError(Exception):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerMOSlv.lib").is_file():
        raise SweepError(f"no sg13g2 MOS corner library under {models}")
    return models


def write_spiceinit(work, models):
    osdi = models / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi"):
        if not (osdi / name).is_file():
            raise SweepError(f"missing {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")


def own_setup(corner, models):
    """Model and temperature lines of a corner from the table above, for runs outside signoff."""
    if corner not in CORNERS:
        raise SweepError(f"unknown corner {corner}")
    section, temperature = CORNERS[corner]
    return [f".lib {models / 'models' / 'cornerMOSlv.lib'} {section}", f".temp {temperature}"]


def sweep_deck(title, setup, capacitors=()):
    """The sweep deck: setup holds the model and temperature lines, capacitors any cap_cmim to measure."""
    lines = [
        f"sg13_lv_nmos sweep at {title}",
        *setup,
        "* gm, gds and gd0 are differences over 2 mV, so the tolerance is tighter than the benches'",
        ".option reltol=1e-5 method=gear",
        ".param wtot=64u fingers=32 length=0.13u",
        "* Port sources hold z0 in series at DC too, so the DC figures come from a copy on plain sources",
        f"vg g 0 dc {GATE_VOLTAGES[0]} ac 1 portnum 1 z0 {Z0}",
        f"vd d 0 dc {VDS} ac 0 portnum 2 z0 {Z0}",
        "xm1 d g 0 0 sg13_lv_nmos w={wtot} l={length} ng={fingers} rfmode=1",
        f"vgdc gdc 0 dc {GATE_VOLTAGES[0]}",
        f"vddc ddc 0 dc {VDS}",
        "xm2 ddc gdc 0 0 sg13_lv_nmos w={wtot} l={length} ng={fingers} rfmode=1",
    ]
    if capacitors:
        lines.append("vce ce 0 dc 0 ac 1")
        lines += [f"xce{k} ce 0 cap_cmim {parameters}" for k, parameters in enumerate(capacitors)]
    lines.append(".control")
    for length, width, noise in sweep_points():
        lines += [f"alterparam wtot={width}u", f"alterparam fingers={int(width / FINGER_UM)}",
                  f"alterparam length={length}u", "reset"]
        for vgs in GATE_VOLTAGES:
            lines += dc_point(length, width, vgs)
            if noise:
                lines += sp_point(length, width, vgs)
    if capacitors:
        lines += capacitance_point()
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_points():
    """(L, W, with noise) of every instance that the sweep steps through."""
    points = [(0.13, w, True) for w in NOISE_WIDTHS_UM]
    points += [(l, 32.0, False) for l in LENGTHS_UM if l != 0.13]
    return points


def expected_rows():
    """Number of dc and sp rows that a complete sweep prints."""
    points = sweep_points()
    return len(points) * len(GATE_VOLTAGES), sum(noise for _, _, noise in points) * len(GATE_VOLTAGES)


def capacitance_point():
    return [f"ac lin 1 {FREQUENCY} {FREQUENCY}",
            f"let ce_farad = -imag(i(vce)) / (2 * pi * {FREQUENCY})", "echo ce $&ce_farad"]


def dc_point(length, width, vgs):
    # Each operating point opens a new plot, so its current is kept in a shell variable
    lines = []
    settings = [(vgs, VDS), (vgs + DC_STEP, VDS), (vgs - DC_STEP, VDS), (vgs, VDS + DC_STEP),
                (vgs, VDS - DC_STEP), (vgs, DC_STEP), (vgs, -DC_STEP)]
    for k, (gate, drain) in enumerate(settings):
        lines += [f"alter vgdc dc={gate}", f"alter vddc dc={drain}", "op", "let drain_current = -i(vddc)",
                  f'set current{k} = "$&drain_current"']
    lines.append(f"echo dc {length} {width} {vgs} " + " ".join(f"$current{k}" for k in range(len(settings))))
    return lines


def sp_point(length, width, vgs):
    names = ["y_1_1", "y_1_2", "y_2_1", "y_2_2"]
    lines = [f"alter vg dc={vgs}", f"let drain_bias = {VDS} + {Z0} * $current0", "alter vd dc=$&drain_bias",
             f"sp lin 1 {FREQUENCY} {FREQUENCY} 1"]
    fields = []
    for k, name in enumerate(names):
        lines += [f"let pr{k} = real({name})", f"let pi{k} = imag({name})"]
        fields += [f"$&pr{k}", f"$&pi{k}"]
    lines += ["let nfm = real(nfmin)", "let rnv = real(rn)", "let sor = real(sopt)", "let soi = imag(sopt)",
              "let c11 = real(cy_1_1)", "let c12r = real(cy_1_2)", "let c12i = imag(cy_1_2)",
              "let c22 = real(cy_2_2)"]
    fields += ["$&nfm", "$&rnv", "$&sor", "$&soi", "$&c11", "$&c12r", "$&c12i", "$&c22"]
    lines.append(f"echo sp {length} {width} {vgs} " + " ".join(fields))
    return lines


def run_sweep(corner, work, header=None, capacitors=()):
    """Write the sweep deck for a corner, run it and return the path of its log.

    With a header (signoff's models, temperature and options for the corner) the deck includes it in
    place of the table's lines, and ngspice takes its start-up file from signoff's environment.
    """
    models = kit_models()
    work.mkdir(parents=True, exist_ok=True)
    if header is None:
        setup = own_setup(corner, models)
        write_spiceinit(work, models)
    else:
        header = Path(header)
        if not header.is_file():
            raise SweepError(f"header {header} is missing")
        if not os.environ.get("SPICE_USERINIT_DIR"):
            raise SweepError("SPICE_USERINIT_DIR is not set, so ngspice would load no kit models")
        setup = [f".include {header.resolve()}"]
    (work / "sweep.sp").write_text(sweep_deck(corner, setup, capacitors))
    print(f"running the {corner} sweep in {work}", flush=True)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
    log = work / "sweep.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"ngspice failed on the sweep (status {result.returncode}), see {log}")
    return log


def analysis_temperature(text):
    """The one temperature at which ngspice ran every analysis of a log, in C."""
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not found:
        raise SweepError("the log names no analysis temperature")
    if len(found) > 1:
        raise SweepError("the log holds analyses at " + ", ".join(f"{value:g}" for value in sorted(found)) + " C")
    return found.pop()


def drawn_capacitance(rows, path):
    """The one Ce value of a sweep that measured the core's capacitor, in F."""
    if len(rows["ce"]) != 1:
        raise SweepError(f"{path}: {len(rows['ce'])} ce rows, expected one")
    farad = rows["ce"][0]["farad"]
    if not farad > 0:
        raise SweepError(f"{path}: Ce of {farad:g} F")
    return farad


def check_complete(rows, path):
    """Refuse a sweep that printed fewer or more rows than its grid, as when ngspice stopped early."""
    dc_count, sp_count = expected_rows()
    if len(rows["dc"]) != dc_count or len(rows["sp"]) != sp_count:
        raise SweepError(f"{path}: {len(rows['dc'])} dc and {len(rows['sp'])} sp rows, "
                         f"the grid has {dc_count} and {sp_count}")


def read_sweep(path):
    """Rows of a sweep log; a missing, short or garbled log raises SweepError."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"sweep file {path} is missing")
    rows = {"dc": [], "sp": [], "ce": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] not in rows:
            continue
        fields = {"dc": DC_FIELDS, "sp": SP_FIELDS, "ce": CE_FIELDS}[words[0]]
        if len(words) != len(fields) + 1:
            raise SweepError(f"{path}:{number}: expected {len(fields)} values, found {len(words) - 1}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise SweepError(f"{path}:{number}: value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: value that is not finite")
        row = dict(zip(fields, values))
        if words[0] == "dc":
            row["gm"] = (row["id_gate_up"] - row["id_gate_down"]) / (2 * DC_STEP)
            row["gds"] = (row["id_drain_up"] - row["id_drain_down"]) / (2 * DC_STEP)
            row["gd0"] = (row["id_zero_up"] - row["id_zero_down"]) / (2 * DC_STEP)
        rows[words[0]].append(row)
    if len(rows["dc"]) < 8 or len(rows["sp"]) < 8:
        raise SweepError(f"{path}: {len(rows['dc'])} dc and {len(rows['sp'])} sp rows, too few to fit")
    return rows


def fit_monomial(variables, values):
    """Least-squares fit of values = k * prod(variables[i] ** a[i]) in logs; returns k, a and the worst error."""
    variables = np.asarray(variables, dtype=float)
    values = np.asarray(values, dtype=float)
    if variables.ndim != 2 or variables.shape[0] != values.size or values.size <= variables.shape[1]:
        raise ValueError("monomial fit needs more points than variables")
    if np.any(variables <= 0) or np.any(values <= 0):
        raise ValueError("monomial fit needs positive data")
    design = np.column_stack([np.ones(values.size), np.log(variables)])
    solution, *_ = np.linalg.lstsq(design, np.log(values), rcond=None)
    predicted = np.exp(design @ solution)
    worst = float(np.max(np.abs(predicted / values - 1)))
    return float(math.exp(solution[0])), [float(a) for a in solution[1:]], worst


def extrinsic(row):
    """Admittance matrix and its noise correlation (Hillbrand-Russer chain form) of one sp row."""
    kt4 = 4 * BOLTZMANN * (row["temperature_c"] + 273.15)
    y = np.array([[row["y11r"] + 1j * row["y11i"], row["y12r"] + 1j * row["y12i"]],
                  [row["y21r"] + 1j * row["y21i"], row["y22r"] + 1j * row["y22i"]]])
    fmin = 10 ** (row["nfmin_db"] / 10)
    rn = row["rn"]
    gamma_opt = row["soptr"] + 1j * row["sopti"]
    yopt = (1 - gamma_opt) / (1 + gamma_opt) / Z0

    # Convert the chain form to the admittance form
    chain = kt4 * np.array([[rn, (fmin - 1) / 2 - rn * np.conj(yopt)],
                            [(fmin - 1) / 2 - rn * yopt, rn * abs(yopt) ** 2]])
    transform = np.array([[-y[0, 0], 1], [-y[1, 0], 0]])
    correlation = transform @ chain @ transform.conj().T

    # Check against the simulator's own admittance form
    direct = np.array([[row["cy11"], row["cy12r"] + 1j * row["cy12i"]],
                       [row["cy12r"] - 1j * row["cy12i"], row["cy22"]]])
    if np.max(np.abs(correlation - direct)) > 0.01 * abs(direct[1, 1]):
        raise SweepError(f"noise parameters and Cy disagree at W = {row['w_um']} um, Vgs = {row['vgs']} V")
    return y, correlation


def noise_point(row, gd0):
    """gamma, beta, c, capacitances and input resistance of one instance at one bias.

    The gate resistance stays in: it is about the same for every instance width on this kit,
    so it raises beta, and gamma through gm, most in wide instances.
    """
    kt4 = 4 * BOLTZMANN * (row["temperature_c"] + 273.15)
    omega = 2 * math.pi * FREQUENCY
    y, correlation = extrinsic(row)
    cgd = -y[0, 1].imag / omega
    cgs = (y[0, 0] + y[0, 1]).imag / omega
    gate_noise = correlation[0, 0].real
    drain_noise = correlation[1, 1].real
    return {
        "gamma": drain_noise / (kt4 * gd0),
        "beta": gate_noise * 5 * gd0 / (kt4 * omega ** 2 * cgs ** 2),
        "c": correlation[0, 1] / math.sqrt(gate_noise * drain_noise),
        "cgs": cgs,
        "cgd": cgd,
        "rgs": float((1 / (y[0, 0] + y[0, 1])).real),
    }


def fit_technology(rows, corner, temperature=None):
    """Fitted parameters of one sg13_lv_nmos instance at one corner, for the technology file.

    The temperature (C) is the one the sweep ran at, by default the corner's in the table above.
    """
    if temperature is None:
        if corner not in CORNERS:
            raise SweepError(f"unknown corner {corner} and no temperature given")
        temperature = CORNERS[corner][1]
    for row in rows["sp"]:
        row["temperature_c"] = temperature

    def in_range(row):
        density = 1e6 * row["id"] / row["w_um"]
        return DENSITY_RANGE[0] <= density <= DENSITY_RANGE[1]

    dc_rows = [row for row in rows["dc"] if row["id"] > 0 and in_range(row)]
    if len(dc_rows) < 8:
        raise SweepError("too few dc points in the current density range")

    # Fit gm and gd0 over L, W and drain current (um, um, mA)
    variables = [[row["l_um"], row["w_um"], 1e3 * row["id"]] for row in dc_rows]
    fits = {}
    for name in ("gm", "gd0"):
        k, exponents, worst = fit_monomial(variables, [row[name] for row in dc_rows])
        fits[name] = {"k": k, "l": exponents[0], "w": exponents[1], "i": exponents[2], "worst": worst}

    # Pair each sp row at L = 0.13 um with its dc row
    by_point = {(row["l_um"], row["w_um"], row["vgs"]): row for row in dc_rows}
    points = []
    for row in rows["sp"]:
        key = (row["l_um"], row["w_um"], row["vgs"])
        if key in by_point and abs(row["l_um"] - 0.13) < 1e-9:
            dc = by_point[key]
            point = noise_point(row, dc["gd0"])
            point.update(w_um=dc["w_um"], i_ma=1e3 * dc["id"], gds=dc["gds"], c_magnitude=abs(point["c"]))
            points.append(point)
    if len(points) < 8:
        raise SweepError("too few noise points in the current density range")

    # Fit the rest over instance width and drain current at L = 0.13 um
    variables = [[p["w_um"], p["i_ma"]] for p in points]
    for name in ("gamma", "beta", "c_magnitude", "cgs", "cgd", "rgs", "gds"):
        k, exponents, worst = fit_monomial(variables, [p[name] for p in points])
        fits[name] = {"k": k, "l": 0.0, "w": exponents[0], "i": exponents[1], "worst": worst}

    phases = np.angle([p["c"] for p in points])
    return {
        "device": "one sg13_lv_nmos instance, rfmode=1, fingers of 2 um",
        "corner": corner,
        "temperature_c": temperature,
        "frequency_hz": FREQUENCY,
        "vds": VDS,
        "length_um": 0.13,
        "units": "L and W in um, drain current in mA, conductances in S, capacitances in F, resistance in ohm",
        "density_range_ua_um": list(DENSITY_RANGE),
        "c_phase_rad": float(np.median(phases)),
        "c_phase_spread_rad": [float(phases.min()), float(phases.max())],
        "monomials": fits,
        "points": len(points),
    }


def write_technology(path, technology):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(technology, indent=2) + "\n")


def read_technology(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"technology file {path} is missing")
    try:
        technology = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SweepError(f"technology file {path} is not valid JSON: {error}") from None
    needed = ("c_phase_rad", "temperature_c", "frequency_hz", "monomials")
    missing = [key for key in needed if key not in technology]
    for name in MONOMIALS:
        if name not in technology.get("monomials", {}):
            missing.append(f"monomials.{name}")
    if missing:
        raise SweepError(f"technology file {path} lacks " + ", ".join(missing))
    return technology


def monomial(fit, length_um, width_um, current_ma):
    return fit["k"] * length_um ** fit["l"] * width_um ** fit["w"] * current_ma ** fit["i"]
