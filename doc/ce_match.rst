Input match with Ce
===================

The input device M1 has a fixed size (128 um, L = 0.13 um) and calibration
fixes its gm near 38 mS at 4 to 5 mA. Without help, the real part of the
input impedance, gm Ls / Cgs, and the resonance of Lg + Ls with Cgs then fix
both inductors, and Lg comes out large. Ce (cap_cmim, 0.30 pF) across the gate
and source adds to Cgs. The real part becomes gm Ls / (Cgs + Ce), so you can
reach 50 ohm with a larger Ls and resonate the larger capacitance with a much
smaller Lg. Because Lg has a Q of 10, its series resistance is what the noise
budget pays for, and it falls with Lg.

Comparison at tt
----------------

Both columns were run at tt with the ``ac``, ``noise`` and ``sparam``
testbenches and the same bias (the calibrated current gives I1 of about
4.6 mA). For the second column Ce was deleted from a copy of the lna_core
netlist, and Lg and Ls were re-tuned by repeated ``ac`` runs until the input
impedance with the mixer load was 50 ohm within 0.5 ohm at 2.44 GHz. The tank
was left as it is.

============================================  ===========  ===========
Quantity                                       with Ce      without Ce
============================================  ===========  ===========
Lg (nH)                                        8.1          16.3
Ls (nH)                                        0.63         0.13
Lg series resistance (ohm)                     12.4         25.0
Lg share of the noise factor (R / 50)          0.25         0.50
Noise figure at 2.44 GHz (dB)                  2.04         2.86
Worst S11, 2.40 to 2.48 GHz, mixer load (dB)   -27.1        -20.9
Worst S11, 2.40 to 2.48 GHz, 50 ohm port (dB)  -24.6        -15.8
Gain, input pin to mixer gate (dB)             20.6         27.1
Least Rollett K, 0.1 to 10 GHz                 26.1         6.5
============================================  ===========  ===========

Without Ce the noise figure is 0.8 dB worse, almost all of it from the loss of
the doubled Lg, and the input Q roughly doubles, so the match narrows. The
higher gain without Ce comes from the smaller input capacitance (a higher
effective fT) and is not needed, because the tank is sized for 20 dB.

Note that these figures come from the schematic with a stand-in bias, not
from the trim search, and that the tuning loop itself is not part of the
project.
