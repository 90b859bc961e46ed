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
| lna_core | M1 (16 instances of 8 um, L = 0.13 um, rfmode=1), cascode M2, Ce 0.546 pF, M_HOLD (1 um by 2 um) holding the cascode node on M1's source while the core is off | extracted from layout/lna_core.tcl, fingers of each instance merged |
| lna_passives | Cin, R_G with its bias end switched to vss in bypass, R_SH, Cd, the switch on M2's gate and its 9.6 pF decoupling, the bypass path S_BP and C_BP | schematic |
| bias_trim | reference with its pMOS switch at vref's end, 5-bit trim with its legs cascoded, cascoded pMOS mirrors, MB under MB2, vcg, half-unit leg, tails, power-down on bias_on | schematic |
| replica_pair | two sides of eight instances, common-centroid with dummies, R_REP | extracted from layout/replica_pair.tcl, fingers of each instance merged, idle dummies left out |
| replica_bias | tail mirror, common-mode loop, tap string and its decoupling, enables that open the string and R_CM's feed with the replica off | schematic |
| strongarm | StrongARM latch with two input pairs on their own tails, the tails equalised while the clock is low, SR latch | schematic |

Every leaf cell is typed out by cells/make_schematics.py, and spice/ joins them. The lumped inductors (Q of 10),
the mixer input model and the estimated wire loads between drawn and schematic cells stand in spice/. The layouts
are described in doc/layout.rst and the sizing of the core in doc/sizing.rst.

## Results

Every figure below comes from the CI run of cd0a9bb (`taskset -c 0,1 bash .ci/run` on a clean clone with an
empty HOME, pinned to two cores): the table of rows that `signoff run signoff/mulra.toml` left in
build/signoff/mulra/spec/values.csv. lna_core and replica_pair are simulated from their own extractions with the
fingers of each drawn instance merged, the other cells as schematics with estimated wire loads. Each bench finds
its own calibration code. The corners are those of the specification: tt (1.2 V, 27 C), slow (ss, 1.08 V, 85 C),
fast (ff, 1.32 V, -40 C) and slow_cold (ss, 1.08 V, -40 C), with the passives at their own corners.
The crossings are in doc/crossings.rst. Every configuration ended SIGNOFF PASS.

After that run the whole bench's bias start-up reference moved from just before the reset's release to just
before the first strobe, a reason text changed and the equaliser's planted fault was regenerated. The CI run of
97db88f (`bash .ci/run` on a clean clone with an empty HOME, not pinned, 1274 s of wall time on 8 cores, 97.0
minutes of processor time) ended SIGNOFF PASS for every configuration again. Its figures equal those below
except the bias start-up, which reads 0, 0.006, 0 and 0.005 us at tt, slow, fast and slow_cold.
doc/datasheet_rows.rst holds every row of that run.

| Figure | tt | slow | fast | slow_cold | Limit |
|---|---|---|---|---|---|
| Gain, input pin to mixer gate (dB) | 21.26 | 21.62 | 20.45 | 21.66 | at least 14 |
| Noise figure at 2.44 GHz (dB) | 1.91 | 2.51 | 1.40 | 1.72 | at most 3.5 |
| Worst S11, 2.40 to 2.48 GHz, 50 ohm on the mixer gate (dB) | -27.34 | -17.44 | -20.13 | -17.79 | at most -8 |
| Least Rollett K, 0.1 to 10 GHz, 50 ohm on the mixer gate | 8.27 | 7.70 | 8.86 | 6.83 | at least 1 |
| Cycles from reset to done (whole) | 44.0 | 44.0 | 44.0 | 44.0 | at most 60 |
| Tone gain after calibration (dB, whole) | 21.13 | 21.56 | 20.26 | 21.58 | at least 14 |
| Held code, code error (LSB, whole) | 13, 0 | 16, 0 | 10, 0 | 12, 0 | 2 to 29, at most 1 |
| Core gm error against 4/(c R_REP) (%, whole) | -1.44 | -4.86 | -0.93 | -3.82 | within +/-10 |
| Bias settled after the supply ramp (us, whole) | 0 | 0.005 | 0 | 0.003 | at most 0.8 |
| Supply power after done (mW) | 6.82 | | | | at most 10 at tt |
| Supply power during calibration (mW) | 4.42 | | | | at most 10 at tt |
| Gm-error sigma, 30 samples (%) | 4.06 | | | | at most 10 |
| Code error after a pd in the first bit (LSB, restart) | 0 | 0 | 0 | 0 | at most 1 |
| Cycles from pd's fall to done (restart) | 45.0 | 45.0 | 45.0 | 45.0 | at most 60 |
| First decision after power-down right (first_decision) | 1 | 1 | 1 | 1 | 1 |
| Model gain less transistor gain (dB) | 0.018 | 0.027 | 0.034 | 0.054 | at most 0.5 |
| Model bypass gain less transistor (dB) | 0.095 | 0.119 | 0.050 | 0.129 | at most 0.5 |
| Comparator trip error (%) | -0.028 | -0.062 | -0.102 | 0.023 | within +/-3 |
| Kickback at the decision (mV) | 0.074 | 0.081 | 0.077 | 0.079 | at most 1 |
| Drains' greatest offset from the taps (mV) | 10.6 | 11.5 | 13.9 | 16.6 | at most 30 |
| Common-mode loop phase margin (deg) | 80.3 | 82.2 | 79.3 | 81.0 | at least 45 |
| Bypass gain (dB) | 3.92 | 4.73 | 2.71 | 4.73 | 0 to 6 |
| Worst bypass S11, 2.40 to 2.48 GHz (dB) | -18.48 | -12.35 | -15.79 | -12.83 | at most -10 |
| Least Rollett K in bypass, 50 ohm on the mixer gate | 1.36 | 1.43 | 1.34 | 1.39 | at least 1 |
| Bypass noise figure (dB) | 4.67 | 5.40 | 3.96 | 4.04 | at most 6 |
| Bypass IIP3 (dBm) | 16.3 | 15.9 | 14.9 | 13.6 | at least 5, 10 at tt |
| Into bypass, within 1 dB (us) | 0.1 | 0.25 | 0.1 | 0.1 | at most 0.5 |
| Out of bypass, within 0.5 dB (us) | 1 | 1 | 0.5 | 1.5 | at most 2 |
| Wake from power-down, within 0.5 dB (us) | 1 | 1 | 0.5 | 1 | at most 5 |
| Supply power in bypass (mW) | 0.874 | | | | at most 1.5 at tt |
| Supply and reference current in power-down (uA) | 0.028 | 0.074 | 0.017 | 0.002 | at most 5, 1 at tt |
| IIP3 (dBm) | -2.74 | | | | stretch, at least -10 at tt |

The gain spread over the four corners is 1.21 dB (stretch limit 2 dB). The calibration logic passes its
testbench with no failure and its reset test with no unknown output, and through the stock OpenROAD flow it
routes with no violation and no negative slack, the 5 ns limit from bypass and pd to the mode outputs included
(doc/logic.rst).

## Commands

You build every view (the netlists, the logic, both layouts and their extractions), then run the whole circuit
at the typical corner:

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
| `make crossings` | runs each block's shortest bench, the first-decision bench, the two bypass benches and the modes bench at the four crossings and the whole circuit at two (doc/crossings.rst) |
| `make pictures` | redraws the layout pictures in doc/ |
| `make logic-test` | runs the calibration logic's testbench around the sense path's model and the reset test in Icarus (doc/logic.rst) |
| `make flow` | takes the calibration logic through the stock OpenROAD flow into build/flow and prints its slacks (doc/logic.rst) |
| `make plots` | runs the RF and model benches at the four corners and the whole bench at tt, the bypass bench at the four corners and the modes bench at tt, and draws the datasheet's curves into doc/plots/ (about 10 minutes; `python3 doc/plots/make_plots.py modes` draws the modes' curves alone) |
| `make model-sweeps` | runs the real-number model alone over the trim range and 1,000 seeded calibrations (doc/model.rst) |
| `make model-params` | reruns the model bench at tt and copies its parameters to model/model_tt.params |
| `make datasheet-table RUN="..."` | writes the datasheet's table of rows from the last sign-off run of signoff/mulra.toml |
| `make test` | what CI runs (`bash .ci/run`) |

`make test` first prints the analysis time of a fixed reference deck (a ring oscillator of kit devices in
tests/cases/reference_ring.sp), as a guide to the machine's speed. It then prints the open items of
`signoff/pending`, checks that the committed schematics are the writer's
output, runs the tests of the measurements, the sizing script, the finger merge and the rule script, runs the rule
script on both layouts, signs off signoff/lna_core.toml, signoff/replica_pair.toml, signoff/mulra.toml and
signoff/crossings.toml, and then lists each bench run's simulation time. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failure stands on the pending list.

CI prints the analysis time of a fixed reference deck first, then the wall, user and system time of each step
and each configuration, the analysis time of every bench's runs, and at the end the processor time of the whole
run. The CI run of cd0a9bb, pinned to two cores with `taskset -c 0,1` on an 8-core machine, took 3149 s of wall
time (52.5 minutes, against 80) and 99.2 minutes of user and 0.9 minutes of system time (100.1 minutes, against
the budget of 110). The reference deck took 6.85 s of analysis time in that run. signoff/mulra.toml took 91.3
minutes of processor time (spec 2356 s and faults 470 s of wall time), signoff/crossings.toml 7.0, the two
drawn cells 1.0, and the reference deck, the builds and the tests 0.8. The 34 whole runs took 2379 s of ngspice analysis time, at most
82 s a run. The restart bench took at most 47 s a run, the modes bench 71 s, the two-tone bypass bench 58 s and
the small-signal bypass bench and the first-decision bench a few seconds. The planted faults took 470 s of wall
time, and the bypass fault's five runs 2 s of analysis time in all.

Side by side at tt on one machine, the whole bench took 70.6 s of analysis time against 89.5 s for the bench of
242838e (79%), on a circuit that has since gained the bypass path, the power-down switches, M_HOLD and the tails'
equaliser, so the plan's half is not met (pending row run_time). Its supply ramp has since shortened from 2 to
0.5 us, which the held cascode node allows, and the trim search's operating points leave out the macro, which
cut each run's processor time by about a fifth (86 s against 114 s side by side at tt, same code, done cycles
and figures).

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
| tests/ | tests of the measurements, the model bench, the sizing script, the finger merge and the rule script (cases in tests/cases/), the planted layout, circuit and logic faults in tests/faults/, the reference deck's runner and the run-time listing |
