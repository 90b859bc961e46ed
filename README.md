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

RESULTS_TABLE

## Commands

You build the netlists and the logic, then run the whole circuit at the typical corner:

    make all
    make run

`make run` prints the calibration code, the cycles to done, the tone gain, the gm error and the supply power. `make test`
is what CI runs: it prints the open items of `signoff/pending` and then runs `signoff run signoff/mulra.toml`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands on the pending list |
| xschem | netlists the leaf cells in cells/ |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog | compiles the calibration logic for co-simulation |
| IHP SG13G2 PDK | devices, corners and standard cells, from $PDK_ROOT/ihp-sg13g2 |
| make, patch, git, python3 | build and planted faults; `.ci/run` installs them from Debian where they are missing |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf cells lna_core, bias_trim, gm_replica and strongarm |
| spice/ | hand-written top level, lumped inductors, mixer input model and the co-simulation netlist |
| rtl/ | calibration logic and its co-simulation wrapper |
| benches/ | ngspice testbenches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and the Ce match note |
