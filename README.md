# Mulra

Mulra is a 2.44 GHz low-noise amplifier macro for the receive path of an SoC on IHP SG13G2 at 1.2 V. Its core is an
inductively degenerated sg13_lv nMOS cascode. A cap_cmim capacitor Ce across the gate and source of the input device
lets the noise match and the 50 ohm input match be met together at a fixed current. The gate, source and load
inductors are lumped models with a Q of 10, outside the drawn core, and the output drives a mixer input.

The macro calibrates its own bias at start-up. A replica pair of two scaled input devices senses gm against rppd
loads, a StrongARM comparator judges the replica's drain difference against the 100 mV gate step, and
successive-approximation logic in SystemVerilog trims a 5-bit bias code until gm times R_REP is one. The bias copy MB
sits under MB2, a copy of the cascode, on the same cascode gate voltage vcg as M2, so it sees M1's drain voltage.
While the search runs, M2's gate is held at vss and the core draws nothing. The code is then held, a half-unit leg
centres the search's last step, the replica is switched off, M2's gate joins vcg, done is asserted and the
comparator clock stops.

Two asynchronous pins select the mode. With bypass high the core is off and a switched passive path (S_BP and
C_BP from the pad into the tank) carries strong signals to the mixer with about 4 dB of gain. With pd high every
current stops, and the held code and done survive, so the macro wakes on its calibration without a new search.

```
 rf_in ─Lg─ pad ─ Cin ─┬─ M1 gate (lna_core)     vdd ─ Ld ∥ R_SH ∥ Cd ─┐
 (50 Ω port)  │         Ce    M2 drain ── rf_out ───────────────────────┴─ 1 pF ─ mixer gate
              │         └─ M1 source ─ Ls ─ vss  M2 gate ◄─ vcg when core_on, else vss
              └── S_BP ─ C_BP ─────────► rf_out   (bypass path, on with byp_on)
 vref ─► replica ─ dp,dn,sp,sn ─► strongarm ─ cmp ─► mulra_cal ─ code[4:0], done, core_on, byp_on, bias_on
            ▲ itail, rep_en          ▲ cmp_clk, itail_cmp       ▲ clk, rst_n, bypass, pd
            └──────────────── bias_trim ◄── code, done, bias_on
                               └─► vbias (through R_G to the M1 gate), vcg
```

The datasheet, doc/datasheet.rst, is the guide for the receiver designer: pins and levels, the calibration
sequence, the modes and their timing, operating conditions, every row over the corners from the last CI run, and
the main curves.

| pd | bypass | done | core_on | byp_on | bias_on | the macro |
|---|---|---|---|---|---|---|
| 1 | any | any | 0 | 0 | 0 | powered down; after done the code and done are held, a search under way restarts when pd falls |
| 0 | 0 | 0 | 0 | 0 | 1 | calibrating, core off, no RF path |
| 0 | 1 | 0 | 0 | 1 | 1 | calibrating, bypass path on |
| 0 | 0 | 1 | 1 | 0 | 1 | amplifying |
| 0 | 1 | 1 | 0 | 1 | 1 | bypass |

## Cells

| cell | contents | view simulated |
|---|---|---|
| lna_core | M1 (16 instances of 8 um, L = 0.13 um, rfmode=1), cascode M2, Ce 0.546 pF | extracted from layout/lna_core.tcl, fingers of each instance merged |
| lna_passives | Cin, R_G with its bias end switched to vss in bypass, R_SH, Cd, the switch on M2's gate and its 9.6 pF decoupling, the bypass path S_BP and C_BP | schematic |
| bias_trim | reference, 5-bit trim with its legs cascoded, cascoded pMOS mirrors, MB under MB2, vcg, half-unit leg, tails, power-down on bias_on | schematic |
| replica_pair | two sides of eight instances, common-centroid with dummies, R_REP | extracted from layout/replica_pair.tcl, fingers of each instance merged, idle dummies left out |
| replica_bias | tail mirror, common-mode loop, tap string and its decoupling, enables that open the string and R_CM's feed with the replica off | schematic |
| strongarm | StrongARM latch with two input pairs on their own tails, SR latch | schematic |

Every leaf cell is typed out by cells/make_schematics.py, and spice/ joins them. The lumped inductors (Q of 10),
the mixer input model and the estimated wire loads between drawn and schematic cells stand in spice/. The layouts
are described in doc/layout.rst and the sizing of the core in doc/sizing.rst.

## Results

Every figure below was printed by `signoff sim CONFIG BENCH --corner CORNER`, one bench at one corner, or (the
whole bench, the loop margins and the mismatch samples) by the CI run's `signoff run signoff/mulra.toml`, on the
circuits of the commit that holds this table, with lna_core and replica_pair extracted from their layouts (the
other cells are schematics with estimated wire loads). signoff prints these rows as met "on the schematic"
because every bench also holds schematic cells; the run folders' cells.spice show lna_core "extracted by the
project" and replica_pair "extracted by Magic". Each bench finds its own calibration code. The corners
are those of the specification: tt (1.2 V, 27 C), slow (ss, 1.08 V, 85 C), fast (ff, 1.32 V, -40 C) and slow_cold
(ss, 1.08 V, -40 C), with the passives at their own corners. The crossings are in doc/crossings.rst.

| Figure | Bench | tt | slow | fast | slow_cold | Limit |
|---|---|---|---|---|---|---|
| Calibrated code (trim search) | ac | 13 | 16 | 11 | 12 | 2 to 29 |
| Core current I1 (mA) | ac | 5.03 | 4.88 | 5.29 | 3.84 | |
| Gain, input pin to mixer gate (dB) | ac | 21.50 | 21.72 | 20.72 | 21.83 | at least 14 |
| Noise figure at 2.44 GHz (dB) | noise | 1.87 | 2.44 | 1.37 | 1.68 | at most 3.5 |
| Worst S11, 2.40 to 2.48 GHz (dB) | sparam | -28.0 | -19.5 | -18.0 | -19.2 | at most -8 |
| Least Rollett K, 0.1 to 10 GHz | sparam | 11.9 | 10.7 | 13.2 | 9.5 | at least 1 |
| Gamma_opt magnitude | sparam | 0.096 | 0.102 | 0.151 | 0.108 | plan 0.1 at tt |
| NF - NFmin (dB) | sparam | 0.022 | 0.030 | 0.042 | 0.025 | plan 0.1 at tt |
| Input resonance (GHz) | sparam | 2.455 | 2.355 | 2.566 | 2.346 | plan 2.44 +/- 0.02 at tt |
| Tone gain after calibration (dB) | whole | 21.50 | 21.64 | 20.75 | 21.80 | at least 14 |
| Cycles from reset to done | whole | 41.0 | 41.0 | 41.0 | 41.0 | at most 60 |
| Held code, reference code | whole | 13, 13 | 15, 16 | 11, 11 | 12, 12 | within 1 LSB |
| Core gm error against 4/(c R_REP) (%) | whole | -0.55 | -4.08 | -0.11 | -3.31 | within +/-10 (project row) |
| Supply power after done (mW) | whole | 6.92 | 5.81 | 8.05 | 4.75 | at most 10 at tt |
| Supply power during calibration (mW) | whole | 4.60 | 3.54 | 5.85 | 3.28 | at most 10 at tt (project row) |
| Gm-error sigma, 30 samples (%) | whole | 4.32 | | | | at most 10 |
| Model gain less transistor gain (dB) | model | -0.012 | +0.026 | -0.025 | +0.043 | magnitude at most 0.5 |
| Comparator trip error (%) | comparator | -0.10 | -1.32 | +0.01 | -0.70 | within +/-3 (project row) |
| Kickback at the decision (mV) | comparator | 0.08 | 0.10 | 0.07 | 0.09 | at most 1 (project row) |
| Resolution of 0.1 mV (ns) | comparator | 10.9 | 15.0 | 8.3 | 14.8 | |
| Large-signal factor c | replica | 0.972 | 0.977 | 0.969 | 0.962 | |
| Drains' greatest offset from the taps (mV) | replica | 16.7 | 20.6 | 22.2 | 24.6 | at most 30 (project row) |
| Common-mode loop phase margin (deg) | cm_loop | 75.2 | 78.4 | 73.0 | 76.2 | at least 45 (project row) |
| IIP3 (dBm) | iip3 | -2.1 | | | | at least -10 (stretch, tt only) |

The whole bench ramps the supply in 2 us: with a faster ramp it stalled at -40 C on the extracted core
(doc/failures.rst). The gain spread over the four corners is 1.10 dB (stretch limit 2 dB). The 30 fixed-seed
samples at tt give a gm-error sigma of 4.32% with held codes 10 to 17, against the specification's 10% and the
plan's 6% (doc/mismatch.rst). M2's
switched gate moves K and the noise figure a little against a gate held on vcg (K 18.2 against 21.4, NF 2.01
against 2.10 dB at tt, from the sparam and noise benches and copies of them with the gate on an ideal copy of
vcg, on the schematic core), well within the limits.

The calibration logic passes its testbench around the sense path's model with no failure in 239 searches, pd
and bypass moved in every cycle of the search included, and its reset test with no unknown output under each
combination of pd and bypass (`signoff sim signoff/mulra.toml logic --corner tt`). Through the stock OpenROAD
flow it routes with no violation, with setup slacks of 3.693 ns (slow) and 4.455 ns (fast), set by the 5 ns
maximum delay from done to core_on, hold slacks of 0.293 ns (slow) and 0.124 ns (fast), and slacks of 4.456 ns
(slow) and 4.778 ns (fast) on the 5 ns paths from bypass and pd to the mode outputs, under a 5% derate
(`signoff sim signoff/mulra.toml flow --corner tt`). doc/logic.rst describes both.

## Commands

You build the netlists, the logic, the layouts and the core's extraction, then run the whole circuit at the
typical corner:

    make all
    make run

`make run` runs the whole circuit and the noise bench at tt and prints the calibration code, the cycles to done, the
tone gain, the gm error, the supply power and the noise figure.

| target | what it does |
|---|---|
| `make layout` | draws lna_core and replica_pair with Magic into build/gds/ |
| `make extract-own` | extracts lna_core and replica_pair with the fingers of each drawn instance merged, for the benches |
| `make rules` | measures LU.b and the wide-metal spacing rules on both layouts with layout/rules.py |
| `make sizing` | fits sg13_lv_nmos at tt and sizes the core (doc/sizing.rst) |
| `make trim-range` | runs the trim search (ac bench) and the replica bench at the 40 combinations of process, passives, supply and temperature of signoff/trim_range.toml, two at once, logs in build/trim_range/ (doc/crossings.rst) |
| `make crossings` | runs each block's shortest bench, the bypass bench and the modes bench at the four crossings and the whole circuit at two (doc/crossings.rst) |
| `make pictures` | redraws the layout pictures in doc/ |
| `make logic-test` | runs the calibration logic's testbench around the sense path's model and the reset test in Icarus (doc/logic.rst) |
| `make flow` | takes the calibration logic through the stock OpenROAD flow into build/flow and prints its slacks (doc/logic.rst) |
| `make plots` | runs the RF and model benches at the four corners and the whole bench at tt, the bypass bench at the four corners and the modes bench at tt, and draws the datasheet's curves into doc/plots/ (about 10 minutes; `python3 doc/plots/make_plots.py modes` draws the modes' curves alone) |
| `make model-sweeps` | runs the real-number model alone over the trim range and 1,000 seeded calibrations (doc/model.rst) |
| `make model-params` | reruns the model bench at tt and copies its parameters to model/model_tt.params |
| `make datasheet-table RUN="..."` | writes the datasheet's table of rows from the last sign-off run of signoff/mulra.toml |
| `make test` | what CI runs (`bash .ci/run`) |

`make test` prints the open items of `signoff/pending`, checks that the committed schematics are the writer's
output, runs the tests of the measurements, the sizing script, the finger merge and the rule script, runs the rule
script on both layouts, signs off signoff/lna_core.toml, signoff/replica_pair.toml, signoff/mulra.toml and
signoff/crossings.toml, and then lists each bench run's simulation time. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failure stands on the pending list.

In the CI run the whole bench took 88 to 107 s of ngspice analysis time on one thread at the four corners (98 to
123 s a mismatch sample), over the 60 s aimed at in the plan, because the clock's edges set most of its time
points, and the two-tone bench took 389 s at its reltol of 1e-6. `bash .ci/run` took 1573 s on 8 cores.

Since that run the whole bench stops its clock after done, lets its step grow to 10 ns outside the clock's
edges, and loads the circuit twice instead of 15 times, because the trim search, R_REP and c alter the copies'
sources in place. The two-tone bench holds its step at the record's 12.5 ps. In runs of `signoff sim
signoff/mulra.toml BENCH --corner CORNER --samples 0` made two at a time on this machine, the whole bench took
40.4 s (tt), 47.7 s (slow), 50.0 s (fast) and 46.5 s (slow_cold) of ngspice analysis time, with the codes,
done cycles, gains, gm errors and powers of the table above, and the two-tone bench took 41.8 s at tt
(IIP3 -2.08 dBm) against 262.6 s before (-2.06 dBm). Started together at tt, the whole bench took 37.6 s of
analysis time (48.3 s in all) against 61.3 s (82.7 s) for the bench before these changes, with the same code and
done cycles. That is 61% of the time, short of the plan's half. CI has not yet been run on these benches.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command. Only a last line of SIGNOFF PASS is signed off |
| xschem | netlists the leaf cells in cells/ |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog | compiles the calibration logic for co-simulation, its testbench and its reset test, and runs the real-number model |
| OpenROAD-flow-scripts with Yosys and OpenROAD | the stock flow of the ihp-sg13g2 platform for the calibration logic, from $FLOW_HOME |
| Magic | draws and extracts the layouts with the kit's device generators |
| KLayout (Python module) | the rule script, its tests and the layout pictures |
| IHP SG13G2 PDK | devices, corners, standard cells and the Magic technology, from $PDK_ROOT/ihp-sg13g2 |
| make, patch, git, python3 | build, tests and planted faults; `.ci/run` installs them from Debian where they are missing |
| NumPy | the sizing script and its tests; `.ci/run` installs it where it is missing |
| Matplotlib | the datasheet's curves (`make plots`), installed with `python3 -m pip install matplotlib`; CI does not run `make plots` |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf cells, all typed out by cells/make_schematics.py |
| spice/ | hand-written levels above the cells (mulra, mulra_rf, gm_replica), lumped inductors, mixer input model and the co-simulation netlist |
| layout/ | Magic scripts of lna_core and replica_pair, the core's own extraction and finger merge, the rule script and the picture script |
| sizing/ | the sizing script and its command bench (`signoff sim signoff/mulra.toml sizing --corner tt --samples 0`) |
| rtl/ | calibration logic and its co-simulation wrapper |
| model/ | real-number SystemVerilog model, its bench script, block deck and the parameters written at tt |
| tb/ | testbench and reset test of the calibration logic, and the script that runs both |
| flow/ | the flow script of the calibration logic, its configuration and constraints |
| benches/ | ngspice testbenches and their measurement blocks |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design failures, sizing, the Ce match note, layout, mismatch, crossings, the calibration logic, the model, the datasheet, and its curves with their script in doc/plots/ |
| tests/ | tests of the measurements, the model bench, the sizing script, the finger merge and the rule script (cases in tests/cases/), the planted layout, circuit and logic faults in tests/faults/, and the run-time listing |
