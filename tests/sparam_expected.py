#!/usr/bin/env python3
"""Closed-form S-parameter figures of the passive test two-port"""
import cmath
import math

Z0 = 50.0


def abcd(frequency, l1, c1, r2, r3, l2=0.0, c2=None):
    """Chain matrix of series L1 and C1, a shunt branch R2 (+ L2, + C2), series R3."""
    omega = 2 * math.pi * frequency
    z_series = 1j * omega * l1 + 1 / (1j * omega * c1)
    z_shunt = r2 + 1j * omega * l2 + (1 / (1j * omega * c2) if c2 else 0)
    stages = [((1, z_series), (0, 1)), ((1, 0), (1 / z_shunt, 1)), ((1, r3), (0, 1))]
    a, b, c, d = 1, 0, 0, 1
    for (sa, sb), (sc, sd) in stages:
        a, b, c, d = a * sa + b * sc, a * sb + b * sd, c * sa + d * sc, c * sb + d * sd
    return a, b, c, d


def s_parameters(frequency, **values):
    a, b, c, d = abcd(frequency, **values)
    den = a + b / Z0 + c * Z0 + d
    return ((a + b / Z0 - c * Z0 - d) / den, 2 * (a * d - b * c) / den,
            2 / den, (-a + b / Z0 - c * Z0 + d) / den)


def rollett(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21)), delta


def input_reactance(frequency, **values):
    a, b, c, d = abcd(frequency, **values)
    return ((a * Z0 + b) / (c * Z0 + d)).imag


def resonance(**values):
    """Bisect the rising zero of the input reactance in 2.2 to 2.8 GHz."""
    low, high = 2.2e9, 2.8e9
    for _ in range(60):
        middle = (low + high) / 2
        if input_reactance(middle, **values) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def figures(l1=5e-9, c1=0.85e-12, r2=200.0, r3=10.0, l2=0.0, c2=None, kelvin=300.15):
    values = dict(l1=l1, c1=c1, r2=r2, r3=r3, l2=l2, c2=c2)

    # worst S11 on the bench's 17 points, least K on its 40 a decade
    band = [2.40e9 + 0.005e9 * k for k in range(17)]
    s11_max_db = max(20 * math.log10(abs(s_parameters(f, **values)[0])) for f in band)
    wide = [0.1e9 * 10 ** (k / 40) for k in range(81)]
    k_min = min(rollett(*s_parameters(f, **values))[0] for f in wide)

    # noise match at 2.44 GHz: F = 1/Ga for a passive network at the source's temperature
    s11, s12, s21, s22 = s_parameters(2.44e9, **values)
    k, delta = rollett(s11, s12, s21, s22)
    gain_max = abs(s21 / s12) * (k - math.sqrt(k * k - 1))
    b1 = 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(delta) ** 2
    c1_term = s11 - delta * s22.conjugate()
    gamma_ms = (b1 - math.sqrt(b1 * b1 - 4 * abs(c1_term) ** 2)) / (2 * c1_term)
    gain_50 = abs(s21) ** 2 / (1 - abs(s22) ** 2)
    f_50 = 1 + (1 / gain_50 - 1) * kelvin / 290
    f_min = 1 + (1 / gain_max - 1) * kelvin / 290

    return {"s11_max_db": s11_max_db, "k_min": k_min, "gamma_opt": abs(gamma_ms),
            "nf_minus_nfmin_db": 10 * math.log10(f_50 / f_min),
            "input_resonance_ghz": resonance(**values) / 1e9}


if __name__ == "__main__":
    for name, values in (("plain", {}), ("shunt L", {"l2": 5e-9}), ("shunt C", {"c2": 2e-12})):
        print(name, ", ".join(f"{key} = {value:.6g}" for key, value in figures(**values).items()))
