Input match with Ce
===================

The input device M1 has a fixed size (128 um, L = 0.13 um), and calibration fixes its gm near 38 mS at 4 to 5 mA.
Without help, the real part of the input impedance, gm Ls / Cgs, and the resonance of Lg + Ls with Cgs then fix
both inductors, and Lg comes out large. Ce (cap_cmim, 0.30 pF) across the gate and source adds to Cgs:

- the real part becomes gm Ls / (Cgs + Ce), so 50 ohm is reached with a larger Ls, and
- Lg + Ls resonates the larger capacitance, so Lg is about half as large.

Lg has a Q of 10, so its series resistance, 2 pi f Lg / 10, is what the noise factor pays for (about R / 50), and
it falls with Lg. The current does not move: the same calibrated code serves both the match and the noise.

Comparison at tt
----------------

Run: ``python3 doc/ce_compare.py`` after ``make all`` (schematic netlists, tt). It runs the ac, noise and sparam
benches through ``signoff sim``, each with its own trim search, and then copies of the same decks with Ce deleted
from the lna_core netlist and Lg and Ls re-tuned by Newton steps until the input impedance at 2.44 GHz is
50 ohm within 0.5 ohm. The tank and everything else are unchanged.

============================================  ===========  ===========
Quantity                                       with Ce      without Ce
============================================  ===========  ===========
Lg (nH)                                        8.10         17.49
Ls (nH)                                        0.63         0.035
Lg series resistance (ohm)                     12.4         26.8
Lg share of the noise factor (R / 50)          0.25         0.54
Input impedance at 2.44 GHz (ohm)              51.7 - 3.5j  49.9 - 0.3j
Calibrated code, I1 (mA)                       9, 4.27      9, 4.43
Noise figure at 2.44 GHz (dB)                  2.05         2.93
Worst S11, 2.40 to 2.48 GHz (dB)               -22.3        -21.1
Gain, input pin to mixer gate (dB)             20.47        28.25
Least Rollett K, 0.1 to 10 GHz                 20.9         4.1
============================================  ===========  ===========

Without Ce the noise figure is 0.9 dB worse, most of it from the loss of the doubled Lg (0.29 more in noise
factor), and the real part of the input impedance then comes mostly from that loss, with almost no Ls left. The
higher gain without Ce comes from the smaller input capacitance (a higher effective fT); it is not needed, since
the tank is sized for 20 dB, and it costs stability margin (K from 20.9 to 4.1).
