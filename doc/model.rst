Real-number model
=================

The model in model/ predicts the calibrated gain and noise figure of Mulra from a handful of block figures, and
runs the real calibration logic rtl/mulra_cal.sv against a model of the replica and comparator. You can use it for
what the transistor benches are too slow to cover, such as a thousand calibrations under mismatch, and its
bench checks it against the transistors at every corner.

Equations
---------

The bias chain takes the reference current of bias_trim through the design's ratios. M_REF is ten 2 um legs,
M_FIX 24 more, M_PB is 14 times M_PD and M1 is 8 times MB, so the core current at trim code c is

    I1 = 8 · 14 · (I_ref / 10) · (24 + c + 0.5)

where the half unit is the leg that is switched on with done. The core's gm follows a power law whose exponent
falls as the current rises, because velocity saturation sets in:

    gm = gm_ref · (I1 / I1_ref) ^ (s + b · ln(I1 / I1_ref))

The voltage gain from the input pin to the mixer gate at 2.44 GHz is that of a degenerated transconductor
into a fixed transimpedance, and the noise factor has a fixed part (gate and inductor losses, the mixer) and a
channel part that falls with gm:

    A = z_t · gm / (1 + gm · r_deg)

    F = 1 + f_fixed + g_channel / gm

The calibration is the real logic against model/mulra_sense.sv. At each rising edge of cmp_clk with rep_en high,
the comparator output takes the value of (drain difference at the current code + offset + noise > tap step), and
holds it until the next edge. The noise is a seeded normal draw. With rep_en low the drain difference is zero.
The model releases reset between clock edges and prints model_cycles, the rising edges until done, which is 42.
The whole bench releases reset on a clock edge and reads 41 clock periods from the release to done.

Parameters
----------

The model reads every parameter at run time from a file of "name value" lines, named by +params=FILE. A line that
starts with # is a comment. A missing, doubled, unknown or unreadable parameter stops the model with an error.
The values below are those of model/model_tt.params, which the model bench wrote at tt.

============== ================ ================================================================
parameter      tt value         source
============== ================ ================================================================
reference_ua   18.94            reference current of a bias_trim copy on its own 1.0 V source
reference_legs 10               design: M_REF in 2 um legs
fixed_legs     10               design: M_FIX in 2 um legs
half_leg       0.5              design: M_LEGH, on with done
pmos_ratio     14               design: M_PB over M_PD
mirror_ratio   8                design: M1 over MB
gm_ref_ms      38.15            fit of gm over nine trim codes, at the held I1
i1_ref_ma      5.028            I1 at the transistors' held code
gm_slope       0.569            fit of gm
gm_bend        -0.0846          fit of gm
z_t_ohm        1333             fit of 1/A against 1/gm over nine codes
r_deg_ohm      86.0             fit of 1/A against 1/gm
f_fixed        0.199            fit of F - 1 against 1/gm over nine codes
g_channel_ms   13.15            fit of F - 1 against 1/gm
step_mv        98.78            replica tap step sp - sn, mean over the 32 codes
drain_mv_N     56.57 to 131.21  replica drain difference dp - dn at code N, 32 values
offset_mv      0                comparator at its nominal decision
noise_mv       0.3              estimate of the StrongARM's input noise, not simulated
============== ================ ================================================================

The comparator noise is an estimate, because ngspice's transient devices make no noise.

Model bench
-----------

The bench ``model`` in signoff/mulra.toml runs model/model_bench.py at each corner. It writes model/model_blocks.sp
behind the corner's header and cells and simulates, with lna_core extracted and the other cells as schematics:

- the trim search on bias_trim and the replica, then the calibrated gain at 2.44 GHz at the held code (as the ac
  bench does), which is the transistor gain;
- the replica's drain difference and tap step at all 32 codes, rep_en high;
- I1, gm (from the current through Ls over the gate-source voltage at 10 MHz), the gain and the noise figure at
  codes 0, 4, 8, ... 28 and 31, search done;
- the reference current of a bias_trim copy.

It then fits the core's equations, writes model.params in the run folder, compiles the model with the
unchanged logic in Icarus and runs it. gain_error_db is the magnitude of the model gain less the transistor
gain, and the row model_gain holds it to 0.5 dB at every corner. The bench fails when ngspice reports an error,
when any block line is missing or is not a finite number, or when the model stops or leaves out a figure.
tests/test_model.py (run by ``make test``) checks the fits, the log reader and the model on known answers.
A bench run takes about 55 s at tt.

You run it at one corner with::

    signoff sim signoff/mulra.toml model --corner tt --samples 0

Results
-------

Every figure below was printed by ``signoff sim signoff/mulra.toml model --corner CORNER --samples 0`` on the
circuit with the cascoded trim legs. The noise figure of the noise bench is given for comparison from the
README.

======================= ======= ======= ======= =========
figure                  tt      slow    fast    slow_cold
======================= ======= ======= ======= =========
model code              13      16      11      12
transistor code         13      16      11      12
model I1 (mA)           4.986   5.005   5.159   3.988
transistor I1 (mA)      5.028   4.879   5.293   3.844
I1 over the leg current 112.9   109.2   114.9   108.0
model gain (dB)         21.488  21.745  20.698  21.869
transistor gain (dB)    21.500  21.719  20.723  21.826
gain error (dB)         -0.012  +0.026  -0.025  +0.043
model NF (dB)           1.890   2.443   1.394   1.683
noise bench NF (dB)     1.87    2.44    1.37    1.68
======================= ======= ======= ======= =========

The chain from the reference to M1 holds its design ratio of 112 within 4% at every corner. Before the trim
legs were cascoded it ran at 124 (tt) and 133 (fast), because the legs' drains followed the supply, and the
model then read I1 up to 16% low (Design failures, "Trim unit current following the supply"). The model's
noise figure tracks the noise bench within a few hundredths of a dB.

Sweeps
------

``make model-sweeps`` runs the model alone on model/model_tt.params, first over the trim range with the search
done, then through 1,000 seeded calibrations (seed 2440). Each draw takes a comparator offset with a sigma of
2.5 mV (the comparator's budget) and scales the replica's drain differences with a sigma of 3.1%. Together with
the search's LSB these give the calibrated-gm sigma of about 4% that the whole bench found over 30 samples at
tt. ``make model-params`` reruns the bench at tt and copies its parameters to model/model_tt.params. The log of
every draw is kept in build/model/sweeps.log.

Over the trim range the model gives:

===== ======= ====== ========= =======
code  I1 (mA) gm (mS) gain (dB) NF (dB)
===== ======= ====== ========= =======
0     2.228   22.69  20.214    2.500
8     3.925   32.96  21.183    2.035
13    4.986   37.97  21.488    1.890
16    5.622   40.62  21.621    1.826
24    7.319   46.69  21.877    1.704
31    8.804   51.12  22.028    1.632
===== ======= ====== ========= =======

Over the 1,000 draws:

============================= ================
figure                        value
============================= ================
held code                     8 to 19, mean 12.69, sigma 1.62
calibrated gm against nominal mean -0.85%, sigma 3.97%
gain                          21.183 to 21.731 dB, sigma 0.082 dB
noise figure                  1.773 to 2.035 dB
searches ending saturated     0
============================= ================

The nominal calibration holds code 13 with the drain difference 0.41 mV under the step, so most draws hold a
lower gm than the nominal one, and the mean gm error is negative.
