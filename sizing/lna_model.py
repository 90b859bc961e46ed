"""Noise factor of the degenerated cascode at resonance"""

import math
from dataclasses import dataclass, field

import numpy as np

from device_fit import BOLTZMANN, monomial

SOURCE_RESISTANCE = 50.0
SOURCE_KELVIN = 290.0
INDUCTOR_Q = 10.0
GAIN_DB = 20.0

# The noise figure keeps falling as the optimum source resistance rises above 50 ohm (less Ce, more
# Gm, less tank noise), so Ce sits where the noise match budget of 0.1 is used up, less a margin
GAMMA_OPT_TARGET = 0.08
CASCODE_RATIO = 2.0
CE_STEPS = 30


@dataclass
class Surroundings:
    """Parts around the core that the sizing does not choose."""
    input_capacitance: float = 9.6e-12
    gate_bias_resistance: float = 25e3
    gate_wire_load: float = 10e-15
    source_wire_load: float = 10e-15
    inductor_q: float = INDUCTOR_Q
    gain_db: float = GAIN_DB


@dataclass
class Device:
    """Small-signal and noise model of n equal instances in parallel."""
    y: np.ndarray
    noise: np.ndarray
    gm: float
    gd0: float
    cgs: float
    cgd: float
    gamma: float
    beta: float
    c: complex
    cascode_admittance: complex
    cascode_gm: float
    cascode_noise: float


def instance_values(technology, width_um, current_ma):
    fits = technology["monomials"]
    length = technology.get("length_um", 0.13)
    values = {name: monomial(fits[name], length, width_um, current_ma) for name in fits}
    values["c"] = values["c_magnitude"] * complex(math.cos(technology["c_phase_rad"]),
                                                  math.sin(technology["c_phase_rad"]))
    return values


def device_model(technology, count, width_um, current_ma, kelvin=None):
    """Admittance and noise correlation of count instances of width_um sharing current_ma."""
    omega = 2 * math.pi * technology["frequency_hz"]
    kt4 = 4 * BOLTZMANN * (kelvin or technology["temperature_c"] + 273.15)
    each = instance_values(technology, width_um, current_ma / count)

    # Gate-source branch holds the gate and channel resistance in series with Cgs
    branch = 1 / (each["rgs"] + 1 / (1j * omega * each["cgs"]))
    overlap = 1j * omega * each["cgd"]
    y = count * np.array([[branch + overlap, -overlap],
                          [each["gm"] * branch / (1j * omega * each["cgs"]) - overlap, each["gds"] + overlap]])

    # Drain and gate noise with their correlation
    drain_noise = kt4 * each["gamma"] * each["gd0"]
    gate_noise = kt4 * each["beta"] * (omega * each["cgs"]) ** 2 / (5 * each["gd0"])
    cross = each["c"] * math.sqrt(drain_noise * gate_noise)
    noise = count * np.array([[gate_noise, cross], [np.conj(cross), drain_noise]])

    # Cascode device: CASCODE_RATIO times the width at the same current
    cascode = instance_values(technology, CASCODE_RATIO * width_um, current_ma / count)
    cascode_admittance = count * (cascode["gm"] + 1j * omega * cascode["cgs"])
    cascode_noise = count * kt4 * cascode["gamma"] * cascode["gd0"]
    return Device(y, noise, count * each["gm"], count * each["gd0"], count * each["cgs"], count * each["cgd"],
                  each["gamma"], each["beta"], each["c"], cascode_admittance, count * cascode["gm"], cascode_noise)


def chain_noise(y, noise):
    """Fmin, Rn and Yopt of a two-port from its admittance form (Hillbrand-Russer)."""
    transform = np.array([[-y[0, 0], 1], [-y[1, 0], 0]])
    inverse = np.linalg.inv(transform)
    chain = inverse @ noise @ inverse.conj().T
    return chain


def optimum_admittance(y, noise, kt4):
    chain = chain_noise(y, noise)
    rn = chain[0, 0].real / kt4
    correlation = chain[1, 0] / chain[0, 0]
    uncorrelated = (chain[1, 1].real - abs(chain[1, 0]) ** 2 / chain[0, 0].real) / kt4
    conductance = math.sqrt(max(uncorrelated / rn + correlation.real ** 2, 0.0))
    fmin = 1 + 2 * rn * (correlation.real + conductance)
    return fmin, rn, complex(conductance, -correlation.imag)


@dataclass
class Network:
    """The input network of the LNA with its elements chosen."""
    device: Device
    ce: float
    ls: float
    lg: float
    surroundings: Surroundings = field(default_factory=Surroundings)
    omega: float = 2 * math.pi * 2.44e9
    kelvin: float = 300.15

    def matrix(self, source_impedance, open_source=False):
        """Nodal matrix over gate, cascode node and source."""
        around = self.surroundings
        y = self.device.y.copy()
        y[0, 0] += 1j * self.omega * self.ce
        series = self.series_impedance(source_impedance)
        gate_shunt = 1 / around.gate_bias_resistance + 1j * self.omega * around.gate_wire_load
        if not open_source:
            gate_shunt += 1 / series
        source_shunt = 1 / self.source_impedance() + 1j * self.omega * around.source_wire_load
        return np.array([
            [gate_shunt + y[0, 0], y[0, 1], -y[0, 0] - y[0, 1]],
            [y[1, 0], self.device.cascode_admittance + y[1, 1], -y[1, 0] - y[1, 1]],
            [-(y[0, 0] + y[1, 0]), -(y[0, 1] + y[1, 1]), source_shunt + y.sum()],
        ])

    def series_impedance(self, source_impedance):
        q = self.surroundings.inductor_q
        return (source_impedance + self.omega * self.lg / q + 1j * self.omega * self.lg
                + 1 / (1j * self.omega * self.surroundings.input_capacitance))

    def source_impedance(self):
        return self.omega * self.ls / self.surroundings.inductor_q + 1j * self.omega * self.ls

    def noise_factor(self, source_impedance=SOURCE_RESISTANCE, parts=False, tank=True):
        """Noise factor against a 290 K source, from every noise source at the output."""
        kt4 = 4 * BOLTZMANN * self.kelvin
        around = self.surroundings
        matrix = self.matrix(source_impedance)
        series = self.series_impedance(source_impedance)
        inverse = np.linalg.inv(matrix)

        def gain(injection):
            return -self.device.cascode_gm * (inverse[1] @ np.asarray(injection, dtype=complex))

        source = abs(gain([1 / series, 0, 0])) ** 2 * 4 * BOLTZMANN * SOURCE_KELVIN * source_impedance.real
        terms = {
            "Lg": abs(gain([1 / series, 0, 0])) ** 2 * kt4 * self.omega * self.lg / around.inductor_q,
            "Ls": abs(gain([0, 0, 1 / self.source_impedance()])) ** 2 * kt4 * self.omega * self.ls / around.inductor_q,
            "R_G": abs(gain([1, 0, 0])) ** 2 * kt4 / around.gate_bias_resistance,
        }
        gate = gain([-1, 0, 1])
        drain = gain([0, -1, 1])
        noise = self.device.noise
        terms["M1"] = (abs(gate) ** 2 * noise[0, 0].real + abs(drain) ** 2 * noise[1, 1].real
                       + 2 * (gate * np.conj(drain) * noise[0, 1]).real)

        # The tank resistance is set for the gain target, so its noise falls as the core's Gm rises
        if tank:
            pin_voltage = source_impedance / (source_impedance + self.input_impedance())
            transconductance = abs(gain([1 / series, 0, 0]) / pin_voltage)
            terms["tank"] = kt4 * transconductance / 10 ** (around.gain_db / 20)

        # Cascode drain noise reaches the output through the capacitance at the cascode node
        terms["M2"] = abs(gain([0, 1, 0]) + 1) ** 2 * self.device.cascode_noise
        shares = {name: value / source for name, value in terms.items()}
        factor = 1 + sum(shares.values())
        return (factor, shares) if parts else factor

    def input_impedance(self):
        matrix = self.matrix(0.0, open_source=True)
        core = np.linalg.solve(matrix, np.array([1, 0, 0], dtype=complex))[0]
        return core + self.series_impedance(0.0)

    def noise_parameters(self):
        """Fmin, Rn and the optimum source impedance seen from the input pin.

        The tank is left out, as in the S-parameter testbench, whose 50 ohm port 2 loads the tank.
        """
        impedances = [50, 35, 70, 50 + 20j, 50 - 20j, 40 + 10j]
        rows, targets = [], []
        for impedance in impedances:
            admittance = 1 / impedance
            factor = self.noise_factor(impedance, tank=False)
            g, b = admittance.real, admittance.imag
            rows.append([g, g * g + b * b, b, 1.0])
            targets.append(factor * g)
        (first, rn, third, fourth), *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
        b_opt = -third / (2 * rn)
        g_opt = math.sqrt(max(fourth / rn - b_opt ** 2, 0.0))
        fmin = first + 2 * rn * g_opt
        return fmin, rn, 1 / complex(g_opt, b_opt)


def gate_impedance(device, ce, ls, surroundings, omega, kelvin):
    """Impedance from the gate node to ground with the input side open."""
    network = Network(device, ce, ls, 1e-9, surroundings, omega, kelvin)
    return network.input_impedance() - network.series_impedance(0.0)


def match(device, ce, surroundings, omega, kelvin):
    """Ls and Lg that give 50 ohm at omega, in closed form, or None when no positive pair exists.

    The gate impedance is a bilinear function of Ls, (a Ls + b) / (c Ls + 1), so three evaluations
    give it exactly, and the real-part condition with the lossy Lg is a quadratic in Ls.
    """
    q = surroundings.inductor_q
    samples = [1e-10, 1e-9, 2e-9]
    values = [gate_impedance(device, ce, ls, surroundings, omega, kelvin) for ls in samples]
    rows = [[ls, 1, -ls * value] for ls, value in zip(samples, values)]
    a, b, c = np.linalg.solve(np.array(rows, dtype=complex), np.array(values, dtype=complex))

    # Resonance sets omega Lg = 1/(omega Cin) - X, and R + omega Lg / Q = Rs
    target = SOURCE_RESISTANCE - 1 / (omega * surroundings.input_capacitance * q)
    weight = 1 + 1j / q
    quadratic = [(weight * a * np.conj(c)).real - target * abs(c) ** 2,
                 (weight * (a + b * np.conj(c))).real - 2 * target * c.real,
                 (weight * b).real - target]
    roots = [root.real for root in np.roots(quadratic) if abs(root.imag) < 1e-15 and root.real > 0]
    for ls in sorted(roots):
        core = (a * ls + b) / (c * ls + 1)
        lg = (1 / (omega * surroundings.input_capacitance) - core.imag) / omega
        if lg > 0:
            return ls, lg
    return None


@dataclass
class Design:
    count: int
    width_um: float
    current_ma: float
    ce: float
    ls: float
    lg: float
    network: Network

    @property
    def total_width_um(self):
        return self.count * self.width_um


def matched_network(technology, device, ce, surroundings):
    omega = 2 * math.pi * technology["frequency_hz"]
    kelvin = technology["temperature_c"] + 273.15
    found = match(device, ce, surroundings, omega, kelvin)
    if found is None:
        return None
    return Network(device, ce, found[0], found[1], surroundings, omega, kelvin)


def design_point(technology, count, width_um, current_ma, surroundings=None, ce_range=(0.0, 2e-12)):
    """Ce for |Gamma_opt| of GAMMA_OPT_TARGET above 50 ohm, Ls and Lg in closed form, or None.

    The optimum source resistance seen from the input pin falls as Ce grows, so Ce is found by
    bisection with a fixed number of steps; Ls and Lg follow from the match at every step.
    """
    target = SOURCE_RESISTANCE * (1 + GAMMA_OPT_TARGET) / (1 - GAMMA_OPT_TARGET)
    surroundings = surroundings or Surroundings()
    device = device_model(technology, count, width_um, current_ma)

    def excess(ce):
        network = matched_network(technology, device, ce, surroundings)
        if network is None:
            return None, None
        return network.noise_parameters()[2].real - target, network

    low, high = ce_range
    low_excess, network = excess(low)
    high_excess, _ = excess(high)
    if low_excess is None or high_excess is None or low_excess < 0 or high_excess > 0:
        return None
    for _ in range(CE_STEPS):
        middle = (low + high) / 2
        middle_excess, network = excess(middle)
        if middle_excess is None:
            return None
        if middle_excess > 0:
            low = middle
        else:
            high = middle
    return Design(count, width_um, current_ma, network.ce, network.ls, network.lg, network)


def search(technology, widths_um=(8.0, 16.0, 32.0), counts=range(4, 25), currents_ma=None,
           surroundings=None, margin_db=0.05, total_width_um=None):
    """Grid over instance width, instance count and current.

    The lowest noise factor at each current is found first; the lowest current whose best noise
    figure is within margin_db of the best over all currents is chosen, to save supply current.
    Points outside the fitted current density are skipped.
    """
    currents_ma = currents_ma if currents_ma is not None else [3.5 + 0.25 * k for k in range(7)]
    low, high = technology.get("density_range_ua_um", (0.0, math.inf))
    best_at = {}
    for current in currents_ma:
        for width in widths_um:
            for count in counts:
                if total_width_um is not None and abs(count * width - total_width_um) > 1e-9:
                    continue
                density = 1e3 * current / (count * width)
                if not low <= density <= high:
                    continue
                design = design_point(technology, count, width, current, surroundings)
                if design is None:
                    continue
                factor = design.network.noise_factor()
                if current not in best_at or factor < best_at[current][0]:
                    best_at[current] = (factor, design)
    if not best_at:
        raise ValueError("no point of the grid matches 50 ohm")
    floor = min(factor for factor, _ in best_at.values())
    for current in sorted(best_at):
        factor, design = best_at[current]
        if 10 * math.log10(factor) <= 10 * math.log10(floor) + margin_db:
            return design, best_at
