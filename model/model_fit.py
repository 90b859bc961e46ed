# Model parameters from the block simulations

import math

import numpy as np

CODES = 32
CORE_FIELDS = ("i1_ma", "gm_ms", "gain_db", "nf_db")

# Bypass network at 2.44 GHz: complex blocks as real and imaginary parts, and two figures
BYPASS_BLOCKS = {"bypass_lg_ohm": "lg_ohm", "bypass_shunt_ms": "shunt_ms", "bypass_series_ohm": "series_ohm",
                 "bypass_tank_ohm": "tank_ohm", "bypass_mixer_ratio": "mixer"}
BYPASS_FIGURES = ("bypass_gain_db", "bypass_nf_db")


class BlockError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{what}: {text} is not finite")
    return value


def parse_blocks(lines):
    """Read the "block" lines of the deck's log into a dictionary."""
    held = None
    reference_ua = None
    transistor_gain_db = None
    replica = {}
    core = []
    bypass = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "block":
            continue
        kind = words[1:2]
        if kind == ["held"] and len(words) == 6 and words[2] == "code" and words[4] == "i1_ma":
            held = (int(number(words[3], "held code")), number(words[5], "held i1_ma"))
        elif kind == ["reference_ua"] and len(words) == 3:
            reference_ua = number(words[2], "reference_ua")
        elif kind == ["transistor_gain_db"] and len(words) == 3:
            transistor_gain_db = number(words[2], "transistor_gain_db")
        elif kind == ["kelvin"]:
            continue
        elif kind and kind[0] in BYPASS_BLOCKS and len(words) == 4:
            if words[1] in bypass:
                raise BlockError(f"{words[1]} given twice")
            bypass[words[1]] = complex(number(words[2], f"{words[1]} real part"),
                                       number(words[3], f"{words[1]} imaginary part"))
        elif kind and kind[0] in BYPASS_FIGURES and len(words) == 3:
            if words[1] in bypass:
                raise BlockError(f"{words[1]} given twice")
            bypass[words[1]] = number(words[2], words[1])
        elif kind == ["replica"] and len(words) == 8 and words[2] == "code" and words[4] == "drain_mv" \
                and words[6] == "step_mv":
            replica[int(number(words[3], "replica code"))] = (number(words[5], "drain_mv"),
                                                              number(words[7], "step_mv"))
        elif kind == ["core"] and len(words) == 12 and words[2] == "code" \
                and tuple(words[4:12:2]) == CORE_FIELDS:
            values = [number(word, name) for word, name in zip(words[5:12:2], CORE_FIELDS)]
            core.append(dict(zip(CORE_FIELDS, values), code=int(number(words[3], "core code"))))
        else:
            raise BlockError(f"unreadable block line: {line.strip()}")

    if held is None or reference_ua is None or transistor_gain_db is None:
        raise BlockError("the held code, reference current or transistor gain is missing")
    if sorted(replica) != list(range(CODES)):
        raise BlockError(f"replica lines for {len(replica)} of {CODES} codes")
    if len(core) < 4:
        raise BlockError(f"core lines at {len(core)} codes, at least 4 needed")
    missing = [name for name in list(BYPASS_BLOCKS) + list(BYPASS_FIGURES) if name not in bypass]
    if missing:
        raise BlockError(f"no bypass block line {', '.join(missing)}")
    if reference_ua <= 0:
        raise BlockError(f"reference current {reference_ua} uA is not positive")
    for point in core:
        if point["i1_ma"] <= 0 or point["gm_ms"] <= 0:
            raise BlockError(f"core at code {point['code']}: I1 and gm must be positive")
    return {"held_code": held[0], "held_i1_ma": held[1], "reference_ua": reference_ua,
            "transistor_gain_db": transistor_gain_db, "replica": replica, "core": core,
            "bypass": {BYPASS_BLOCKS[name]: bypass[name] for name in BYPASS_BLOCKS},
            "transistor_bypass_gain_db": bypass["bypass_gain_db"], "bypass_nf_db": bypass["bypass_nf_db"]}


def fit_core(core, i1_ref_ma):
    """Fit gm against I1, and gain and noise factor against 1/gm."""
    i1 = np.array([point["i1_ma"] for point in core])
    gm = np.array([point["gm_ms"] for point in core])
    gain = 10 ** (np.array([point["gain_db"] for point in core]) / 20)
    factor = 10 ** (np.array([point["nf_db"] for point in core]) / 10)

    # ln gm = ln gm_ref + slope x + bend x^2, x = ln(I1 / i1_ref)
    x = np.log(i1 / i1_ref_ma)
    bend, slope, log_gm_ref = np.polyfit(x, np.log(gm), 2)

    # 1/A = 1/(z_t gm) + r_deg/z_t, gm in S
    inverse_gm = 1 / (gm * 1e-3)
    per_gm, offset = np.polyfit(inverse_gm, 1 / gain, 1)
    if per_gm <= 0:
        raise BlockError("gain does not rise with gm")
    z_t = 1 / per_gm
    r_deg = offset * z_t

    # F - 1 = f_fixed + g_channel / gm, gm in mS
    g_channel, f_fixed = np.polyfit(1 / gm, factor - 1, 1)

    params = {"gm_ref_ms": math.exp(log_gm_ref), "i1_ref_ma": i1_ref_ma, "gm_slope": slope, "gm_bend": bend,
              "z_t_ohm": z_t, "r_deg_ohm": r_deg, "f_fixed": f_fixed, "g_channel_ms": g_channel}

    # worst residuals of the three fits
    gm_fit = params["gm_ref_ms"] * np.exp((slope + bend * x) * x)
    gain_fit = z_t * gm * 1e-3 / (1 + gm * 1e-3 * r_deg)
    factor_fit = 1 + f_fixed + g_channel / gm
    residuals = {"gm_pct": float(np.max(np.abs(100 * (gm_fit / gm - 1)))),
                 "gain_db": float(np.max(np.abs(20 * np.log10(gain_fit / gain)))),
                 "nf_db": float(np.max(np.abs(10 * np.log10(factor_fit / factor))))}
    return params, residuals


def write_params(path, title, blocks, design, core_params, sense):
    """Write the model's parameter file, one "name value" a line."""
    lines = [f"# {title}", f"reference_ua {blocks['reference_ua']:.6g}"]
    lines += [f"{name} {value:.6g}" for name, value in design.items()]
    lines += [f"{name} {value:.8g}" for name, value in core_params.items()]
    step = sum(blocks["replica"][code][1] for code in range(CODES)) / CODES
    lines.append(f"step_mv {step:.6g}")
    lines += [f"{name} {value:.6g}" for name, value in sense.items()]
    for name, value in blocks["bypass"].items():
        lines += [f"bypass_{name}_re {value.real:.8g}", f"bypass_{name}_im {value.imag:.8g}"]
    lines.append(f"bypass_nf_db {blocks['bypass_nf_db']:.6g}")
    lines += [f"drain_mv_{code} {blocks['replica'][code][0]:.6g}" for code in range(CODES)]
    with open(path, "w") as file:
        file.write("\n".join(lines) + "\n")


def parse_model(lines, names):
    """Read "name = value" lines of the model's output; every name must be there once."""
    values = {}
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            if words[0] in values:
                raise BlockError(f"model printed {words[0]} twice")
            values[words[0]] = number(words[2], words[0])
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"model printed no {', '.join(missing)}")
    return values
