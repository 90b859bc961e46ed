"""Input device and Ce of the core netlist"""

import re
from dataclasses import dataclass
from pathlib import Path

from device_fit import SweepError

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


@dataclass
class Core:
    count: int
    width_um: float
    length_um: float
    capacitors: list

    @property
    def total_width_um(self):
        return self.count * self.width_um


def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise SweepError(f"{text!r} is not a number")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def subcircuit(text, cell):
    """Ports and element lines of one subcircuit, continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)

    ports, body = None, []
    for line in lines:
        words = line.split()
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports = [word.lower() for word in words[2:] if "=" not in word]
        elif words[0].lower() == ".ends":
            return ports, body
        else:
            body.append(line)
    if ports is None:
        raise SweepError(f"the netlist holds no subcircuit {cell}")
    raise SweepError(f"subcircuit {cell} has no .ends")


def element(line):
    """Name, nodes, model and parameters of an X line."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    parameters = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    if len(positional) < 3:
        raise SweepError(f"element line cut short: {line}")
    return positional[0], [node.lower() for node in positional[1:-1]], positional[-1].lower(), parameters


def parameter(parameters, key, line, default=None):
    if key not in parameters:
        if default is None:
            raise SweepError(f"no {key}= on {line}")
        return default
    return spice_number(parameters[key])


def read_core(path, cell="lna_core"):
    """M1 instances (drain, gate, source, bulk with the gate on the gate port) and the cap_cmim across gate and src."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"netlist {path} is missing")
    ports, body = subcircuit(path.read_text(), cell)
    for needed in ("gate", "src"):
        if needed not in ports:
            raise SweepError(f"subcircuit {cell} has no port {needed}")

    widths, lengths, capacitors = [], [], []
    for line in body:
        if not line.lower().startswith("x"):
            continue
        _, nodes, model, parameters = element(line)

        # Each M1 line is one instance, its fingers in w and m (schematic: w with ng, extracted: w of a finger)
        if model == "sg13_lv_nmos" and len(nodes) == 4 and nodes[1] == "gate":
            width = parameter(parameters, "w", line) * parameter(parameters, "m", line, 1.0)
            widths.append(1e6 * width)
            lengths.append(1e6 * parameter(parameters, "l", line))
        elif model == "cap_cmim" and sorted(nodes) == ["gate", "src"]:
            for key in ("w", "l"):
                parameter(parameters, key, line)
            capacitors.append(" ".join(f"{key}={value}" for key, value in parameters.items()))

    if not widths:
        raise SweepError(f"subcircuit {cell} holds no sg13_lv_nmos on its gate port")
    if max(widths) - min(widths) > 1e-6 * max(widths) or max(lengths) - min(lengths) > 1e-9:
        raise SweepError(f"the M1 instances of {cell} are not all alike")
    if not capacitors:
        raise SweepError(f"subcircuit {cell} holds no cap_cmim between gate and src")
    return Core(len(widths), widths[0], lengths[0], capacitors)
