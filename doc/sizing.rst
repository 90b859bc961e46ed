LNA core sizing
===============

The input device M1, Ce and the input inductors are sized by a Python script in ``sizing/``. It fits a small
model of one sg13_lv_nmos instance (rfmode=1, L = 0.13 um, fingers of 2 um) to ngspice runs, and then searches the
size and current of M1 for the lowest noise figure, with Ce, Ls and Lg set at every point so that the input
is matched to 50 ohm at 2.44 GHz. You run both steps at tt with::

    make sizing

It writes its decks, logs and the fitted parameters under ``build/sizing/CORNER/`` and prints the fitted
parameters, the best noise figure at each current and the chosen design. ``make test-sizing`` runs its tests,
which need no simulator. To size with another set of parameters, pass its file with
``python3 sizing/size_lna.py --technology FILE``, and ``--corner slow`` (or fast, slow_cold) fits at another
corner.

Fit
---

The sweep deck holds one instance biased at Vds = 0.5 V, the drain voltage that M1 sees under the cascode. It
steps Vgs from 0.475 V to 0.75 V for instance widths of 8, 16, 32 and 64 um, and at 32 um also for L of 0.18 and
0.25 um. At each point it runs:

- operating points on a copy of the device on plain sources, giving the drain current, gm (Vgs +/- 2 mV), gds
  (Vds +/- 2 mV) and gd0 (Vds of +/- 2 mV around zero),
- the noise analysis of ``.sp`` at 2.44 GHz on ports at the gate and the drain, giving the Y matrix, NFmin,
  Rn and Gamma_opt.

Note that a port source keeps its z0 in series at DC as well. The DC figures therefore come from the copy on
plain sources, and the drain port's DC voltage is raised by z0 times the drain current.

The two-port noise parameters are turned into the correlation matrix of the noise currents at the gate and the
drain by the chain-form equations (Hillbrand and Russer). That matrix is checked against the simulator's own Cy
to 1%. From it, gamma is the drain noise over 4kT gd0, beta the gate noise over 4kT omega^2 Cgs^2 / (5 gd0), and
c their correlation, following *Geometric-programming design of RF CMOS low-noise amplifiers with short-channel
excess thermal noise*, sections 2.1 and 3.1 and appendix C. Both noise currents are taken into the terminals, so
a long-channel device has c = 0.395j, and this kit's model gives about 0.40j.

Every quantity is then fitted as a monomial k L^a W^b I^c over the points between 15 and 70 uA/um (section 3.3
and appendix B of the same paper): gm and gd0 over L, W and current, and gamma, beta, the magnitude of c, Cgs,
Cgd, the gate-source series resistance and gds over W and current at L = 0.13 um. Unlike the paper, gamma and
beta are not constants here. On this kit every instance carries its own gate resistance, about 100 ohm whatever
its width, so its noise raises beta, and gamma through gm, the more the wider the instance. The fits describe one
instance, and M1 is built from equal instances in parallel.

=====================  ==========================  ====================
Fitted at tt           8 um instance, 33.4 uA/um   worst fit error (%)
=====================  ==========================  ====================
gamma                  0.870                       15.1
beta                   1.778                       4.9
c                      -0.010 + 0.404j             3.2 (magnitude)
gm (mS)                2.271                       5.8
gd0 (mS)               2.519                       6.2
Cgs (fF)               7.42                        0.3
Cgd (fF)               4.22                        0.5
series R (ohm)         100.6                       4.2
=====================  ==========================  ====================

Choice
------

The noise factor comes from the small-signal network of the input: the source, Lg and Cin in series, the gate
bias resistor and the wire load at the gate, the device's Y matrix with Ce across gate and source, Ls with its
wire load at the source, and the cascode at the drain. Lg and Ls lose omega L / 10. Every noise source (source,
Lg, Ls, R_G, M1's gate and drain noise with their correlation, and M2's drain noise) is carried to the output
current, and the noise factor is taken against a 290 K source at the temperature of the fit. The tank resistance
is set for 20 dB from the input pin to the mixer gate, so its noise is 4kT Gm / 10 at the output. This is the
noise factor at resonance of section 3.1 of the paper, with Cgd, the inductor losses and the gate resistance
added as in *A study of the transition of dominant noise sources across process nodes including Cgd*,
section II. In the lossless long-channel case it reduces to the paper's equation 21, with a negative
correlation term.

For a given size and current:

- Ls comes from the real part of the input impedance. The impedance at the gate is a bilinear function of Ls,
  so three evaluations give it exactly, and 50 ohm with the loss of Lg is a quadratic in Ls.
- Lg comes from the resonance with Cin and the rest of the input.
- Ce is found by a bisection of 30 steps that puts the real part of the optimum source impedance of the whole
  input (the tank left out, as on the S-parameter testbench) at 58.7 ohm, so that the magnitude of Gamma_opt is
  0.08. The noise figure falls as Ce shrinks, so Ce sits where the noise match budget of 0.1 is used up, less a
  margin.

The grid covers instance widths of 8, 16 and 32 um, 4 to 24 instances and I1 from 3.5 to 5 mA in steps of
0.25 mA, inside the fitted current densities. The lowest current whose best noise figure lies within 0.05 dB of
the best of all currents is chosen, to spare the supply.

================================  ==========================  ==================================
Result of ``make sizing`` (tt)    free search                 at the width and current held
================================  ==========================  ==================================
M1                                24 x 8 um, W = 192 um       16 x 8 um, W = 128 um
I1 (mA), density (uA/um)          4.50, 23.4                  4.27, 33.4
gm1 (mS)                          43.98                       36.34
Ce (pF)                           0.5445                      0.5462
Ls (nH)                           0.961                       0.978
Lg (nH)                           5.007                       5.520
Predicted noise figure (dB)       1.94                        2.06
================================  ==========================  ==================================

The replica and the bias copy M1 at a quarter and an eighth of its width and at its current density, and the
calibration holds the density that R_REP sets (33.4 uA/um at tt). The drawn core is therefore sized at the
held width and current (``--held 128 4.27``), where only the split into instances and Ce are free. Moving to
the free choice needs the replica, the bias and R_REP to follow. In the free search the noise figure keeps
falling as instances are added, because each one adds its gate resistance in parallel, so the upper bound of
24 instances is set by the layout, not by the noise.

Sizing bench
------------

The same fit and search also run as the command bench ``sizing`` of ``signoff/mulra.toml``, once at each corner
of the specification. You run it at one corner with::

    signoff sim signoff/mulra.toml sizing --corner tt --samples 0

The bench (``sizing/sizing_bench.py``) includes signoff's header for the corner in the sweep deck in place of the
script's own ``.lib`` and ``.temp`` lines, so the MOS, resistor and capacitor corners and the temperature are
those of the other benches. The deck keeps its own reltol of 1e-5 after the header, because gm, gds and gd0 are
differences over 2 mV. The fit uses the temperature that ngspice reports for its analyses, and the bench stops
if it differs from the corner's. It reads the input device and Ce of ``lna_core`` from the netlist that signoff
simulates (the extracted one), sizes the network for that M1 as well as freely, and measures the drawn
cap_cmim at 2.44 GHz on the corner's models. It runs in ``$SIGNOFF_DIR``, where it leaves ``sweep.sp``,
``sweep.log`` and ``technology.json``, and it exits non-zero when ngspice fails, when the sweep prints fewer
rows than its grid or when a figure cannot be read. A corner takes about 10 s, so the sweep is the full one of
``make sizing``. No row reads these figures, so ``signoff run`` does not run the bench.

=======================  ===========================================================================
Figure                   Meaning
=======================  ===========================================================================
gamma, beta              one instance at the chosen instance width and current density
c_real, c_imag           correlation coefficient c of that instance
gm_ms, cgs_ff            gm and Cgs of that instance
width_um, instances      M1 of the free search, and its split into instances (instance_width_um)
i1_ma, density_ua_um     I1 of the free search and its current density
ce_pf, ls_nh, lg_nh      Ce, Ls and Lg of the free search at the 50 ohm match
nf_db                    predicted noise figure of the free search
``core_*``               the same, searched over I1 only for the M1 of the simulated ``lna_core``
drawn_ce_pf              the drawn Ce, simulated at the corner
=======================  ===========================================================================

Each figure below was printed by ``signoff sim signoff/mulra.toml sizing --corner CORNER --samples 0``, with
lna_core extracted from its layout.

===============================  ===============  ===============  ===============  ===============
Figure                           tt               slow             fast             slow_cold
===============================  ===============  ===============  ===============  ===============
gamma                            0.829            0.825            0.793            0.807
beta                             1.392            1.348            1.415            1.460
c                                -0.010 + 0.386j  -0.010 + 0.377j  -0.010 + 0.400j  -0.011 + 0.406j
Free M1                          24 x 8 um        24 x 8 um        24 x 8 um        24 x 8 um
Free I1 (mA)                     4.50             4.50             4.25             4.25
Free Ce (pF)                     0.5445           0.5304           0.5600           0.5583
Free Ls, Lg (nH)                 0.961, 5.007     0.981, 5.143     0.960, 4.840     0.933, 4.944
Free predicted NF (dB)           1.94             2.28             1.54             1.54
Drawn M1, I1 (mA)                16 x 8 um, 4.50  16 x 8 um, 4.50  16 x 8 um, 4.25  16 x 8 um, 4.25
Ce for the drawn M1 (pF)         0.5501           0.5338           0.5647           0.5618
Ls, Lg for the drawn M1 (nH)     0.955, 5.509     0.990, 5.657     0.950, 5.343     0.936, 5.440
NF for the drawn M1 (dB)         2.04             2.41             1.62             1.63
Drawn Ce, simulated (pF)         0.5463           0.6007           0.4918           0.6004
===============================  ===============  ===============  ===============  ===============

The fitted gamma, beta and c move by at most 9% over the corners, and the free search keeps the 24 instances of
its upper bound at every corner. Ce as chosen stays within 3% of its tt value, while the drawn cap_cmim follows
its own corner by plus or minus 10%. The script's surroundings (Cin of 9.6 pF and the wire loads) stay at their
typical values, so its Ce, Ls and Lg at slow and fast describe the device corner alone. Its I1 is the search's
choice on the grid of 3.5 to 5 mA, not the current that calibration holds at that corner.

Prediction against simulation
-----------------------------

The drawn core has Ce = 0.546 pF (19.03 um square), Ls = 0.978 nH and Lg = 5.645 nH. Lg was raised from the
script's 5.52 nH until the input reactance crossed zero at 2.44 GHz on the sparam bench. The tank was retuned
for about 20 dB (Ld = 4.55 nH, R_SH = 300 ohm, Cd = 0.61 pF). Each figure was printed by
``signoff sim signoff/mulra.toml BENCH --corner CORNER`` on the schematic netlists, at the code that each bench
found itself.

==========================================  =======  =======  =======  ==========  =======
Figure                                       tt       slow     fast     slow_cold  bench
==========================================  =======  =======  =======  ==========  =======
Calibrated code                              9        14       7        10         ac
I1 (mA)                                      4.18     3.99     4.82     2.95       ac
Gain, input pin to mixer gate (dB)           20.64    20.67    20.20    20.62      ac
Noise figure at 2.44 GHz (dB)                2.04     2.63     1.46     1.90       noise
Gamma_opt magnitude                          0.074    0.089    0.149    0.095      sparam
NF - NFmin (dB)                              0.014    0.023    0.043    0.021      sparam
Input resonance (GHz)                        2.4392   2.3463   2.5562   2.3298     sparam
Worst S11, 2.40 to 2.48 GHz (dB)             -30.4    -18.4    -17.6    -16.9      sparam
Least Rollett K, 0.1 to 10 GHz               24.8     24.9     23.0     25.9       sparam
==========================================  =======  =======  =======  ==========  =======

At tt the script predicts 2.06 dB at 4.27 mA, and with the bench's own current and gain (4.18 mA, 20.64 dB) its
equations give 2.06 dB against the simulated 2.04 dB, Zopt 59.0 - 4.1j ohm against 57.6 - 2.4j ohm (see *Input
match with Ce*). Fitted at slow (``python3 sizing/size_lna.py --corner slow --fit-only``), the same equations
gave 2.85 dB against 2.88 dB simulated for the exactly matched version of this core.

The input resonance follows the cap_cmim corner (plus or minus 10%), because Ce is about two thirds of the
capacitance that Lg and Ls resonate and Cin moves with it, so the resonance moves by 90 to 120 MHz at the
corners (2.40 to 2.57 GHz in the first circuit). On the exactly matched version, retuning Lg at slow from
5.015 nH to 4.4 nH won back only 0.13 dB (copies of the noise deck at slow). Most of the rise at slow comes from 85 C and from the lower gm that calibration holds
with the high-sheet-resistance R_REP.

Limits met and missed
---------------------

At tt the gain, S11, Rollett K, Gamma_opt, NF - NFmin and the resonance meet their budgets, and the noise figure
misses its 2.0 dB budget by 0.04 dB. At slow the noise figure misses the 2.4 dB corner budget (2.63 dB). The
specification's 3.5 dB is met at every corner. The figures of *Prediction against simulation* are from
schematic netlists. Only the sizing bench reads the extracted core.
