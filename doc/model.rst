Real-number model
=================

The model in model/ predicts the calibrated gain and noise figure of Mulra, and its gain in bypass, from a
handful of block figures, and runs the real calibration logic rtl/mulra_cal.sv against a model of the replica and
comparator. You can use it for what the transistor benches are too slow to cover, such as a thousand calibrations
under mismatch, and its bench checks it against the transistors at every corner.

Amplifying mode
---------------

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

Bypass
------

In bypass the core is off and the input reaches the tank through S_BP and C_BP. The model treats the path as a
ladder of five complex blocks at 2.44 GHz: Lg with its loss (Z_lg), the shunt admittance at the pad (Y_sh: Cin
into M1's gate at 0 V, Ce, Ls and the off devices), the on switch in series with C_BP (Z_ser), the tank with the
mixer input and M2's off drain (Z_t), and the ratio of the mixer gate's voltage to the tank's (k_mix). With
V_in the voltage at the input pin,

    Z_b = Z_ser + Z_t

    Z_p = 1 / (Y_sh + 1 / Z_b)

    V_pad = V_in · Z_p / (Z_lg + Z_p)

    V_tank = V_pad · Z_t / Z_b

    A_bypass = k_mix · V_tank / V_in

The model prints 20·log10|A_bypass|, which is the gain that the bypass bench measures through its 50 ohm source.
The bypass noise figure is taken as a parameter from the transistors' noise run in bypass.

Calibration and modes
---------------------

The calibration is the real logic against model/mulra_sense.sv. At each rising edge of cmp_clk with rep_en high,
the comparator output takes the value of (drain difference at the current code + offset + noise > tap step), and
holds it until the next edge. The noise is a seeded normal draw. With rep_en low the drain difference is zero.
The model releases reset between clock edges and prints model_cycles, the rising edges up to and including the
one that raises done. The logic raises done 44 clock periods after the first edge that sees rst_n high, so
model_cycles is 45.

The model drives the logic's bypass and pd pins and takes the RF path from the mode outputs alone:

========= ========= ========= ===============================================
core_on   byp_on    bias_on   path in the model
========= ========= ========= ===============================================
1         0         1         amplifying, gain A at the held code
0         1         1         bypass, gain A_bypass
0         0         1         no RF path (calibrating)
0         0         0         powered down
========= ========= ========= ===============================================

Any other combination stops the model with an error, because it would turn the core and the bypass path on
together, or either of them without the bias. After the first calibration the model prints one "mode" line for
each combination of pd and bypass, holds pd high for 20 clock periods with the clock running, and stops if the
code or done changes in that time. It then prints model_wake_code and model_wake_done four periods after pd falls.
Last, it runs the search again with bypass high from the reset, on the same comparator noise draws, and prints
model_code_in_bypass with the two rows of the search. A wake on the held code and an unchanged search are what the
logic's mode decode promises.

Parameters
----------

The model reads every parameter at run time from a file of "name value" lines, named by +params=FILE. A line that
starts with # is a comment. A missing, doubled, unknown or unreadable parameter stops the model with an error.
The values below are those of model/model_tt.params, which ``make model-params`` wrote at tt.

==================== ================ ===========================================================
parameter            tt value         source
==================== ================ ===========================================================
reference_ua         11.64            reference current of a bias_trim copy on its own 1.0 V source
reference_legs       10               design: M_REF in 2 um legs
fixed_legs           24               design: M_FIX in 2 um legs
half_leg             0.5              design: M_LEGH, on with done
pmos_ratio           14               design: M_PB over M_PD
mirror_ratio         8                design: M1 over MB
gm_ref_ms            37.85            fit of gm over nine trim codes, at the held I1
i1_ref_ma            4.956            I1 at the transistors' held code
gm_slope             0.579            fit of gm
gm_bend              -0.0874          fit of gm
z_t_ohm              1186             fit of 1/A against 1/gm over nine codes
r_deg_ohm            76.2             fit of 1/A against 1/gm
f_fixed              0.212            fit of F - 1 against 1/gm over nine codes
g_channel_ms         12.93            fit of F - 1 against 1/gm
step_mv              98.85            replica tap step sp - sn, mean over the 32 codes
drain_mv_N           74.39 to 125.6   replica drain difference dp - dn at code N, 32 values
offset_mv            0                comparator at its nominal decision
noise_mv             0.3              estimate of the StrongARM's input noise, not simulated
bypass_lg_ohm        8.22 + j82.17    Lg, pad-side block run
bypass_shunt_ms      0.728 + j11.87   Y_sh, pad-side block run
bypass_series_ohm    18.10 - j16.39   Z_ser, pad-side block run
bypass_tank_ohm      171.5 + j70.7    Z_t, tank block run
bypass_mixer         0.9555 + j0.0103 k_mix, tank block run
bypass_nf_db         4.654            noise run of the RF path in bypass
==================== ================ ===========================================================

Each complex parameter is given as two lines, with _re and _im after its name (bypass_lg_ohm_re,
bypass_lg_ohm_im). The comparator noise is an estimate, because ngspice's transient devices make no noise.

Model bench
-----------

The bench ``model`` in signoff/mulra.toml runs model/model_bench.py at each corner. It writes model/model_blocks.sp
behind the corner's header and cells and simulates, with lna_core extracted and the other cells as schematics:

- the trim search on bias_trim and the replica, then the calibrated gain at 2.44 GHz at the held code (as the ac
  bench does), which is the transistor gain;
- the replica's drain difference and tap step at all 32 codes, rep_en high;
- I1, gm (from the current through Ls over the gate-source voltage at 10 MHz), the gain and the noise figure at
  codes 0, 4, 8, ... 28 and 31, search done;
- the reference current of a bias_trim copy;
- the RF path in bypass at the held code, core_on low and byp_on high, with the gain v(mix_gate)/v(rf_in) through
  the 50 ohm source and the noise figure, as the bypass bench measures them (the transistor bypass gain);
- the bypass blocks, on two further copies of the RF path with their own controls and mixer inputs, in the same
  load as the run above.

The two block runs are set up so that each block is read from its own currents and voltages:

- Pad side: bypass on, core off, and rf_out held at vdd by a voltage source, so the tank carries no AC current and
  whatever passes C_BP flows in that source. A 1 A AC current is injected into rf_in. Lg's impedance is its
  voltage over its current, Z_ser is the pad's voltage over the source's current, and Y_sh is the rest of Lg's
  current over the pad's voltage.
- Tank: core off, bypass path open, M1's gate at 0 V through R_G (vbias tied to vss), and 1 A injected into
  rf_out. Z_t is rf_out's voltage and k_mix the ratio of the mixer gate's voltage to it.

The bench then fits the core's equations, writes model.params in the run folder, compiles the model with the
unchanged logic in Icarus and runs it. gain_error_db is the magnitude of the model gain less the transistor
gain, and the row model_gain holds it to 0.5 dB at every corner. bypass_gain_error_db is the magnitude of the
model's bypass gain less the transistor bypass gain, and the row model_bypass_gain holds it to 0.5 dB at every
corner. The signed values are printed as gain_error_signed_db and bypass_gain_error_signed_db. The bench fails
when ngspice reports an error, when any block line is missing or is not a finite number, when a bypass block
is given twice, or when the model stops or leaves out a figure. tests/test_model.py (run by ``make test``) checks the fits, the log reader,
the bypass equations and the model's mode rows on known answers.

A bench run takes 44 to 59 s of wall time, two runs at once on a shared machine, against 49 s at tt before the
bypass blocks were added. The bypass section costs one load of the circuit, one operating point, one .ac and
one .noise.

You run it at one corner with::

    signoff sim signoff/mulra.toml model --corner tt --samples 0

Results
-------

The figures at tt were printed by ``make model-params``, and those at the other corners by
``signoff sim signoff/mulra.toml model --corner CORNER --samples 0``, on the circuits of the commit that holds
this table.

=========================== ======= ======= ======= =========
figure                      tt      slow    fast    slow_cold
=========================== ======= ======= ======= =========
model code                  13      16      10      13
transistor code             13      16      10      12
model code, bypass high     13      16      10      13
code after the wake         13      16      10      13
model I1 (mA)               4.889   4.724   5.057   4.047
transistor I1 (mA)          4.956   4.640   5.219   3.811
I1 over the leg current     113.5   110.0   115.6   108.4
model gain (dB)             21.242  21.651  20.419  21.756
transistor gain (dB)        21.259  21.624  20.453  21.658
gain error (dB)             -0.017  +0.027  -0.034  +0.098
model NF (dB)               1.920   2.503   1.417   1.690
model bypass gain (dB)      3.849   4.636   2.696   4.647
transistor bypass gain (dB) 3.952   4.762   2.755   4.791
bypass gain error (dB)      -0.103  -0.126  -0.059  -0.144
bypass NF (dB)              4.654   5.381   3.935   4.021
wall time (s)               43.9    47.6    59.3    44.1
=========================== ======= ======= ======= =========

The chain from the reference to M1 holds its design ratio of 112 within 4% at every corner. Before the trim
legs were cascoded it ran at 124 (tt) and 133 (fast), because the legs' drains followed the supply, and the
model then read I1 up to 16% low (Design failures, "Trim unit current following the supply"). At slow_cold the
model holds code 13 and the transistors code 12, because the drain difference at code 13 is 0.09 mV over the mean
tap step there, well inside the comparator noise of 0.3 mV.

The model's bypass gain is 0.06 to 0.14 dB under the transistors' at every corner. The blocks are measured with
the switch off on the tank side and on at the pad side, so the switch's channel capacitance and the coupling
through its off capacitance are each counted once only approximately.

Sweeps
------

``make model-sweeps`` runs the model alone on model/model_tt.params, first over the trim range with the search
done, then through 1,000 seeded calibrations (seed 2440). Each draw takes a comparator offset with a sigma of
2.5 mV (the comparator's budget) and scales the replica's drain differences with a sigma of 3.1%. Together with
the search's LSB these give the calibrated-gm sigma of about 4% that the whole bench found over 30 samples at
tt. ``make model-params`` reruns the bench at tt and copies its parameters to model/model_tt.params. The log of
every draw is kept in build/model/sweeps.log.

These figures are from ``make model-sweeps`` on the model/model_tt.params above. Over the trim range the model
gives:

===== ======= ====== ========= =======
code  I1 (mA) gm (mS) gain (dB) NF (dB)
===== ======= ====== ========= =======
0     3.194   28.86  20.589    2.201
8     4.237   34.49  21.044    2.005
13    4.889   37.55  21.242    1.920
16    5.280   39.25  21.340    1.878
24    6.323   43.36  21.548    1.790
31    7.236   46.54  21.687    1.731
===== ======= ====== ========= =======

Over the 1,000 draws:

============================= ================
figure                        value
============================= ================
held code                     6 to 22, mean 12.88, sigma 2.45
calibrated gm against nominal mean -0.27%, sigma 3.80%
gain                          20.950 to 21.502 dB, sigma 0.086 dB
noise figure                  1.809 to 2.045 dB
searches ending saturated     0
============================= ================

The nominal calibration holds code 13 with the drain difference 0.59 mV under the step, so most draws hold a
lower gm than the nominal one, and the mean gm error is negative. With 24 fixed legs a code moves I1 by about
2.7%, against 4% with the earlier 10, so the held code spreads over more codes for the same gm sigma.
