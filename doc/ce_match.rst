Input match with Ce
===================

The input device M1 (16 instances of 8 um, L = 0.13 um) runs at the current that calibration holds, about
4.2 mA at tt, where its gm is near 36 mS. Ce (cap_cmim, 0.546 pF) across its gate and source is the one free
element that moves the optimum source impedance of the whole input close to 50 ohm while Ls and Lg keep the input
impedance at 50 ohm. Without Ce the same device wants a source of about 320 ohm.

Equations
---------

The noise match and the input match both depend on the capacitance that Lg and Ls must resonate and on the
real part that Ls makes from gm. With Cgd, the gate resistance and the inductor losses included, the impedance
from the gate node to ground is

.. math::

   Z_d = r_{gs} + \frac{1}{j\omega C_t'} + Z_s \left(1 + \frac{g_m}{j\omega C_t'}\right),
   \qquad Z_s = \omega L_s / Q + j\omega L_s,
   \qquad C_t' = C_{gs} + C_e + C_{gd}\,\frac{g_{m1}}{g_{m2}}

.. math::

   Z_{core} = \frac{Z_d}{1 + j\omega (C_{gd} + C_w) Z_d},
   \qquad Z_{in} = Z_{core} + \omega L_g / Q + j\omega L_g + \frac{1}{j\omega C_{in}}

Here r_gs is the series resistance of the gate-source branch (the kit's gate resistance of about 100 ohm per
instance, divided by the number of instances, plus the channel's share), Q is 10 for both inductors, C_w is the
wire load on the gate, and gm2 is the cascode's transconductance. The Miller part of Cgd (67 fF for 128 um,
more than half of Cgs) acts across the gate and the source, because the cascode node moves by -gm1/gm2 times
vgs. The rest of Cgd goes from the gate to ground and turns part of Z_d's real part into reactance. The
conditions are

.. math::

   \mathrm{Re}\,Z_{in} = 50\ \Omega, \qquad \mathrm{Im}\,Z_{in} = 0, \qquad \mathrm{Re}\,Z_{opt} = 58.7\ \Omega

The last condition puts the magnitude of Gamma_opt at 0.08, inside the noise match budget of 0.1. Exact noise
match (50 in place of 58.7) needs Ce = 0.64 pF, Ls = 1.105 nH and Lg = 5.015 nH. That version read 2.21 dB on
the noise bench at tt (``signoff sim signoff/mulra.toml noise --corner tt``) against 2.04 dB for this one,
because the larger Ct lowers the core's transconductance, so the tank's noise weighs more.

In the lossless case without Cgd these reduce to the familiar g_m L_s / C_t = 50 ohm and
omega^2 (L_g + L_s) C_t = 1. With the losses, Lg's own resistance (8.7 ohm at 5.645 nH) takes part of the 50 ohm,
so Ls is smaller than g_m L_s / C_t = 50 ohm would give, and Lg differs from the lossless resonance because
the Cgd shunt and Cin add reactance. The sizing script (see *LNA core sizing*) solves the same network
exactly, node by node, and the first two conditions then give Ls from a quadratic and Lg from the resonance.

Comparison at tt
----------------

Run ``python3 doc/ce_compare.py`` after ``make all`` and ``make sizing`` (schematic netlists, tt). It runs the
ac, noise and sparam benches through ``signoff sim``, each with its own trim search, and then copies of the same
decks with Ce deleted from the lna_core netlist and Lg and Ls re-tuned by Newton steps until the input impedance
at 2.44 GHz is 50 ohm within 0.5 ohm. The tank and everything else are unchanged. The "equations" rows come
from the network above with the device parameters that ``make sizing`` fitted at tt, evaluated at each case's
own current, and with the tank noise taken at each case's own gain.

============================================  ===============  ===============
Quantity                                       with Ce          without Ce
============================================  ===============  ===============
Lg (nH)                                        5.645            17.21
Ls (nH)                                        0.978            0.107
Lg series resistance (ohm)                     8.7              26.4
Lg share of the noise factor (R / 50)          0.17             0.53
Calibrated code, I1 (mA)                       9, 4.18          9, 4.41
Input impedance, simulated (ohm)               49.9 + 0.1j      50.0 - 0.0j
Input impedance, equations (ohm)               49.7 + 2.0j      48.1 - 8.9j
Optimum source impedance, simulated (ohm)      57.6 - 2.4j      323 - 2.3j
Optimum source impedance, equations (ohm)      59.0 - 4.1j      360 - 1.6j
Gamma_opt magnitude, simulated                 0.074            0.732
Noise figure at 2.44 GHz, simulated (dB)       2.04             2.53
Noise figure at 2.44 GHz, equations (dB)       2.06             2.51
Worst S11, 2.40 to 2.48 GHz (dB)               -30.4            -21.4
Gain, input pin to mixer gate (dB)             20.64            32.28
Least Rollett K, 0.1 to 10 GHz                 24.8             2.8
============================================  ===============  ===============

With Ce the optimum source impedance sits near 50 ohm and the noise figure is 0.49 dB lower, although the case
without Ce has 11.6 dB more gain and so pays far less for the tank's noise. Without Ce the real part of the input
comes mostly from Lg's loss, which alone costs 0.53 in noise factor. The equations follow the simulated input
impedance within 9 ohm and the noise figure within 0.03 dB. They leave out the mixer input and the rppd of the
mixer bias. The higher gain without Ce
comes from the smaller input capacitance; it is not needed, since the tank is sized for 20 dB, and it costs
stability margin (K from 24.8 to 2.8).
