# Mulra

Mulra is a 2.44 GHz low-noise amplifier macro for the receive path of an SoC on IHP SG13G2 at 1.2 V. Its core is an
inductively degenerated sg13_lv nMOS cascode. A cap_cmim capacitor Ce across the gate and source of the input device
lets the noise match and the 50 ohm input match be met together at a fixed current. The gate, source and load
inductors are lumped models with a Q of 10, outside the drawn core, and the output drives a mixer input.

The macro calibrates its own bias at start-up. A replica pair of two scaled input devices senses gm against rppd loads,
a StrongARM comparator judges the replica's drain difference against the 100 mV gate step, and successive-approximation
logic in SystemVerilog trims a 5-bit bias code until gm times R_REP is one. The code is then held, the replica is
switched off, done is asserted and the comparator clock stops.

```
 rf_in ─Lg─ Cin ─┬─ M1 gate (lna_core)       vdd ─ Ld ∥ R_SH ∥ Cd ─┐
 (50 Ω port)     Ce    M2 drain ── rf_out ───────────────────────────┴─ 1 pF ─ mixer gate
                 └─ M1 source ─ Ls ─ vss
 vref ─► gm_replica ─ dp,dn,sp,sn ─► strongarm ─ cmp ─► mulra_cal ─ code[4:0] ─┐
            ▲ itail, rep_en            ▲ cmp_clk, itail_cmp                      │
            └──────────────── bias_trim ◄─────────────────────────────────────────┘
                               └─► vbias (through R_G to the M1 gate)
```

## Results

All figures are from the schematic netlists (no layout is drawn yet), with the calibration code that each bench
finds itself. Each was printed by `signoff sim signoff/mulra.toml BENCH --corner CORNER`, one bench at one
corner, on the circuits of the commit that holds this table. The corners are those of the specification: tt (1.2 V, 27 C), slow
(ss, 1.08 V, 85 C), fast (ff, 1.32 V, -40 C) and slow_cold (ss, 1.08 V, -40 C), with the passives at their own
corners.

| Figure | Bench | tt | slow | fast | slow_cold | Limit |
|---|---|---|---|---|---|---|
| Calibrated code (trim search) | ac | 9 | 14 | 7 | 10 | 2 to 29 |
| Core current I1 (mA) | ac | 4.27 | 4.07 | 4.94 | 3.00 | |
| Gain, input pin to mixer gate (dB) | ac | 20.47 | 19.96 | 20.44 | 19.97 | at least 14 |
| Noise figure at 2.44 GHz (dB) | noise | 2.05 | 2.47 | 1.59 | 1.77 | at most 3.5 |
| Worst S11, 2.40 to 2.48 GHz (dB) | sparam | -22.3 | -22.3 | -16.2 | -19.8 | at most -8 |
| Least Rollett K, 0.1 to 10 GHz | sparam | 20.9 | 22.1 | 21.3 | 28.8 | at least 1 |
| Tone gain after calibration (dB) | whole | 20.38 | 19.77 | 20.38 | 19.85 | at least 14 |
| Cycles from reset to done | whole | 41.0 | 41.0 | 41.0 | 41.0 | at most 60 |
| Held code, reference code | whole | 9, 9 | 13, 14 | 7, 7 | 10, 10 | within 1 LSB |
| Core gm error against 4/(c R_REP) (%) | whole | -7.7 | -11.6 | -1.1 | -14.3 | within +/-10 (project row) |
| Sigma of the gm error, 30 mismatch samples (%) | whole | 8.3 (mean -5.7) | | | | at most 10 |
| Supply power after done (mW) | whole | 6.27 | 5.17 | 7.99 | 3.88 | at most 10 at tt |
| Comparator trip error (%) | comparator | -0.11 | -1.34 | +0.003 | -0.69 | within +/-3 (project row) |
| Kickback at the decision (mV) | comparator | 0.081 | 0.099 | 0.073 | 0.090 | at most 1 (project row) |
| Resolution of 0.1 mV (ns) | comparator | 10.9 | 15.0 | 8.3 | 14.8 | |
| Large-signal factor c | replica | 0.982 | 0.987 | 0.977 | 0.980 | |
| Ratio rises over all 32 codes | replica | yes | yes | yes | yes | yes (project row) |
| IIP3 (dBm) | iip3 | -0.7 | | | | at least -10 (stretch, tt only) |

The gm error misses its project row at slow and slow_cold. The bias diode MB runs at a drain voltage equal to its
gate voltage (0.66 V at tt, 0.71 V at slow_cold), while M1 sits under the cascode at 0.56 V at tt and at 0.40 to
0.44 V at 1.08 V. At L = 0.13 um M1 then carries 8.5% (tt) to 17% (slow_cold) less than eight times MB's current,
and M1's output conductance acting on the cascode node takes another 4 to 5% off the gm seen at the output. The
row stays on the pending list until MB sees M1's drain voltage. The mismatch sigma of 8.3% (samples with fixed
seeds, `--samples 30` at tt) meets its row but not the plan's budget of 5.5%.

While it calibrates, the macro draws up to 10.2 mA at tt (12.2 mW, during the first trial at code 16, from a
transient of the whole bench with the internal nodes saved), over the plan's 10 mW during calibration. The
specification's power row, after done, is met.

The note *Input match with Ce* in doc/ shows the technique on the same benches: at tt, Ce lets Lg
fall from 17.5 nH to 8.1 nH and the noise figure from 2.93 dB to 2.05 dB at the same calibrated code.

## Commands

You build the netlists and the logic, then run the whole circuit at the typical corner:

    make all
    make run

`make run` runs the whole circuit and the noise bench at tt and prints the calibration code, the cycles to done, the
tone gain, the gm error, the supply power and the noise figure. `make test` is what CI runs (`bash .ci/run`): it
prints the open items of `signoff/pending`, runs the measurement tests on signals with known answers, runs
`signoff run signoff/mulra.toml` and then lists each bench run's simulation time.

One run of the whole bench takes 79 to 91 s of ngspice analysis time on one thread, over the 60 s aimed at in the
plan. The 10 MHz clock's edges, not the tone, set most of its 24,000 time points.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands on the pending list |
| xschem | netlists the leaf cells in cells/ |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog | compiles the calibration logic for co-simulation |
| IHP SG13G2 PDK | devices, corners and standard cells, from $PDK_ROOT/ihp-sg13g2 |
| make, patch, git, python3 | build, tests and planted faults; `.ci/run` installs them from Debian where they are missing |
| numpy | only for `python3 doc/ce_compare.py`, which CI does not run |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf cells lna_core, bias_trim, gm_replica and strongarm, each typed out by the Python script beside it |
| spice/ | hand-written top level, lumped inductors, mixer input model and the co-simulation netlist |
| rtl/ | calibration logic and its co-simulation wrapper |
| benches/ | ngspice testbenches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, the Ce match note and its script |
| tests/ | measurement tests on known signals (cases in tests/cases/) and the run-time listing |
