Design review
=============

The plan went through two reviews that worked concrete cases through it by reading and hand arithmetic, with
nothing simulated: the first before any design work, the second after the first cut was planned. The tables keep
each case, the fix, and the bench or row of the project's sign-off configuration that covers it now. Where a
case was simulated here, the entry says what was run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With one clocked tail for both comparator pairs, the pair gains differ by 6 to 90% over supply because the
       drains sit 0.1 to 0.35 V above the taps, so the loop settles at the wrong gm (47% low at fast).
     - serious
     - Each comparator pair has its own current-source tail, and the shared R_CM drops the drains' common mode
       towards the taps'.
     - comparator bench, rows comparator_trip and code_error. At 1.08 V the drains first sat 73 mV under the taps
       and the trip point was 8.6% low; the taps moved to 0.82 V and the loop now holds the drains at their
       midpoint (Design failures, "Comparator trip point at 1.08 V")
   * - R2
     - The RF benches found their code by an ideal comparison, so they judged a code that the circuit may never hold.
     - serious
     - The whole bench runs the same trim search on a copy of bias_trim and gm_replica and prints the difference.
     - row code_error (whole bench)
   * - R3
     - With dp and dn swapped the code pins at 11111 and every locked row still passes.
     - serious
     - The sign convention is fixed (the gate on sp drives dn), and the logic raises cal_sat at either end.
     - rows gm_error and code_range
   * - R4
     - Reading gm from a device parameter fails on an extracted netlist, because devices are renumbered.
     - serious
     - gm1 comes from net voltages and the current of the Ls model during a 10 MHz probe after done.
     - whole bench, figure gm1_ms
   * - R5
     - StrongARM kickback on high-impedance taps reached about 140 mV against a 100 mV step.
     - serious
     - The taps are decoupled by cap_cmim to ground with equal Thevenin resistance, and by a larger cap_cmim
       across them (C_SPN), since the measured kick is mostly differential. Kickback budget 1 mV.
     - row comparator_kickback
   * - R6
     - One 2.44 GHz tone held a 16 ps step over the whole 6.5 us run, which would take 22 to 54 minutes of CI.
     - serious
     - The tone is applied for 40 ns at the end, and the step stays at 2 ns elsewhere.
     - whole bench run time in the CI log
   * - R7
     - The gm-sigma budget left out the kit's length mismatch and MB against M1 (6.4 to 7.5%, not 5%).
     - moderate
     - K = 4, four instances for each replica side and for M1, MB in two, comparator inputs at L of 0.5 um or more.
     - row gm_sigma (30 samples)
   * - R8
     - The trim law I_unit*(8 + code) pinned at 11111 at the slow corner and at codes 3 to 7 at the fast corner.
     - moderate
     - I1 = I_unit*(10 + code) with tt near code 10.
     - row code_range at every corner
   * - R9
     - The 100 mV step compresses the replica pair by 4 to 8%, which was not budgeted.
     - moderate
     - The step is set by one resistor string, and R_REP is sized with the measured large-signal factor c.
     - replica bench (figure c_large), row gm_error
   * - R10
     - Two coupling capacitors at the output left a node with no DC path, and the gain node was ambiguous.
     - moderate
     - The mixer model's 1 pF is the only coupling capacitor, and gain and port 2 are at the mixer gate.
     - ac and sparam benches
   * - R11
     - gm follows 1/R_REP while an inductor-only tank does not, which gave a 3.6 dB gain spread.
     - moderate
     - R_SH (rppd) sets most of the tank's parallel resistance, so gm times Rp does not follow the rppd corner.
     - stretch rows gain_at_* and goal gain_spread_db
   * - R12
     - The noise budget added shares in dB, undercounted R_G and left out the loss of Ls.
     - moderate
     - Budget kept in noise factor, R_G of at least 20 kohm, Ls included, I1 from 4 mA.
     - noise bench at every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - R_CM carries the whole replica tail, so its drop grows with the trial code. At 1.08 V a trial near code 24
       pushes the drains down until the device on sp leaves saturation, the drain difference falls under the step,
       the bit is wrongly kept, and the search runs away to 11111. The reference search shares the same replica.
       Run here on a copy of this replica with the plan's fixed R_CM (84 ohm, the loop's pMOS off) at 1.08 V: the
       ratio still rose over all 32 codes at -40 C and at 85 C, but at 85 C its step fell from 0.034 to 0.007 a
       code between codes 2 and 29, with the drains down to 0.57 V, so the margin that the case describes runs
       out even where the runaway did not show.
     - serious
     - A common-mode loop holds the drains: an amplifier compares the drains' midpoint with a point of the tap
       string and drives a wide pMOS M_CM beside R_CM, so the drop above R_REP no longer follows the code. At 1.08 V
       and -40 C the loop reached the end of its range, which L5 below took up.
     - row replica_monotonic at every corner
   * - S2
     - The large-signal factor c was applied upside down. The loop trips at c*(gm1/4)*delta*R_REP = delta, so
       R_REP = 4/(c*gm_target), and the error reads 100*(c*gm1*R_REP/4 - 1). The plan's forms gave a loop 15.6%
       high and a figure that read 1/c^2 for any R_REP.
     - serious
     - R_REP and gm_error_pct use the corrected forms.
     - row gm_error

Review of the first circuit
---------------------------

The first circuit was run at the four corners, at four crossings and with 30 mismatch samples, and its netlists and
waveforms were read. Each case names the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - gm_error_pct read -7.7 (tt), -11.6 (slow), -14.3 (slow_cold) and -1.1 (fast). MB's diode ran at Vds = Vgs
       while M1 sat under the cascode, so I_M1/(8 I_MB) was 0.92 to 0.83. The replica tail ran 1.14 to 1.27 times
       I1/2, M1's gds on the cascode node cost 4.1%, the Ls model's DC drop about 4% and the search's round-down
       half an LSB.
     - serious
     - MB under MB2 with both cascode gates on one generated vcg, cascoded mirrors, a tail mirror whose diode's
       drain is held at the tail's voltage, a source resistor under MB for the Ls drop and a half-unit leg
       switched on with done. I_M1/(8 I_MB) is now 1.012 to 1.017. R_REP was not resized for the cascode loss:
       R_REP sets the target and the held gm alike, so the loss stays in the figure (-0.4% at tt).
     - row gm_error at every corner; row gm_error_ff_hot_low in the crossings configuration
   * - L2
     - The input was not noise-matched: Zopt 86+12j ohm at tt (Gamma_opt 0.28), NF - NFmin 0.19 dB, and the input
       resonance at 2.474 GHz.
     - serious
     - The sizing script chooses W, Ce and I1 at the 50 ohm match with Zopt near 50 ohm, with Cgd and the
       inductor losses in its equations, and Lg is trimmed for resonance at 2.44 GHz.
     - sparam bench figures gamma_opt, nf_minus_nfmin_db and input_resonance_ghz at every corner; the note
       Input match with Ce
   * - L3
     - Kickback read 1.049 mV at ss, 1.2 V, 27 C with low-R passives, over the 1 mV row.
     - serious
     - A second pair of tap capacitors brought the crossing to 0.66 mV. Resizing the comparator's inputs for
       offset (L6) then raised the kickback to 1.74 mV at slow_cold, most of it from the drain pair. Both pairs
       now take their gates from local capacitors behind series rppd: 0.07 to 0.16 mV at every corner and
       crossing. Each pair still kicks its own local nodes by about 2.1 mV at slow_cold, and the crossed pairs
       cancel the two, so the trip-error row and the gm_sigma samples, more than the kickback row, guard that
       cancellation under mismatch.
     - row comparator_kickback at every corner; rows kickback_ss_low_r and kickback_ss_cold_high in the
       crossings configuration
   * - L4
     - The macro drew 10.27 mW on average through calibration at tt and 11.98 mW during the first trial.
     - serious
     - M2's gate is held at vss until done, so the core draws nothing while the replica runs. The whole bench
       reads 4.95 mW at tt and 6.58 mW at fast.
     - row calibration_power_mw at tt
   * - L5
     - At slow_cold the common-mode loop ran out of range: DC gain 12 dB at code 31 and the drains 51 mV under the
       taps.
     - moderate
     - M_CM doubled, and a loop-gain bench. The drains stay within 25 mV of the taps at every code and locked
       corner. At ff, 1.08 V, 85 C with high-R passives they leave by up to 42 mV from code 27, which is listed
       as out of reach (Crossings).
     - rows phase_margin_deg, drain_offset and replica_monotonic at every corner
   * - L6
     - The gm-error sigma over 30 samples was 8.3% (mean -5.7%), and no breakdown by block existed.
     - moderate
     - The comparator's input pairs were found in weak inversion at slow_cold, where they amplify their tails'
       mismatch six times, and were resized. The 30 samples at tt give 4.32% in the CI run, and the breakdown by block
       (``make mismatch-breakdown``) gives 2.63% for the comparator, 2.38% for the replica, 1.74% for the
       bias and 0.47% for the core.
     - row gm_sigma; the note Mismatch
   * - L7
     - code_error_lsb was exactly 1 at ff, 1.08 V, 85 C with high-R passives.
     - moderate
     - Follows L1. The same crossing now reads 0 LSB.
     - row code_error_ff_hot_low in the crossings configuration
   * - L8
     - The whole bench fixed c at 0.982 while the replica bench read 0.977 to 0.987.
     - moderate
     - The whole bench measures c on its own replica copy.
     - row gm_error
   * - L9
     - The Ce note left out Cgd and the losses of Lg, Ls and the gate, which move the real part and the resonance
       by 10 to 30%.
     - moderate
     - The note and the sizing script include them.
     - the note Input match with Ce against the sparam bench; tests/test_sizing.py
   * - L10
     - Three schematic writers with their own helpers typed out the leaf cells.
     - moderate
     - One writer, cells/make_schematics.py, with a function a cell.
     - make schematics-check in CI compares every committed schematic with its output

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The systematic budget of +/-5% could not close: the search's round-down, M1's gds on the cascode node and
       the comparator's trip error alone took slow to -5.6 to -8.7% with a perfect MB.
     - serious
     - A half-unit leg switched on with done. R_REP was not resized (see L1). The systematic error is now -3.7
       to -0.3% over the corners.
     - row gm_error at every corner; row gm_error_ff_hot_low
   * - P2
     - MB2 with its gate on vdd goes into triode above 1.2 V, which would make the ratio error at fast worse than
       the first circuit's.
     - moderate
     - One generated cascode gate voltage vcg for MB2 and M2. It clips about 0.12 V under vdd, which keeps MB2
       saturated.
     - row gm_error at fast; row gm_error_ff_hot_low
   * - P3
     - The sizing problem is not a geometric program: the correlation term is negative, Ct sits in denominators
       and the match is an equality.
     - serious
     - The script searches over W and I1, with Ce, Ls and Lg in closed form from the match and the resonance.
     - tests/test_sizing.py (long-channel case); the note Sizing the core
   * - P4
     - A 1.9 dB noise figure, a Gamma_opt magnitude of 0.1 and 5 mW during calibration cannot hold together.
     - moderate
     - Noise budget 2.0 dB at tt, 6 mW during calibration on the macro's own supply. The extracted core reads
       1.87 dB at tt in the CI run.
     - noise and sparam benches; row calibration_power_mw
   * - P5
     - The first circuit held every measure of the mismatch budget and still measured 8.3%, because the kit's
       length mismatch averages only over instances.
     - moderate
     - Eight instances a replica side and four for MB. The breakdown by block has not been run.
     - row gm_sigma; the note Mismatch
   * - P6
     - A 10 MHz resonance budget is about 4 fF of Ct, while the drawn core drops its estimated gate load, so the
       extracted resonance would move by about 25 MHz with no step to retune it.
     - moderate
     - Estimated loads stay in the top SPICE on every net between a drawn and a schematic leaf. The extracted
       core resonated at 2.414 GHz, and Lg was retuned to 5.52 nH for 2.4405 GHz at tt. With the bias
       repaired, calibration holds 5.04 mA and the CI run reads 2.456 GHz, inside the 20 MHz budget.
     - sparam bench on the extracted netlist (figure input_resonance_ghz)

Review of the built circuit and of the modes plan
-------------------------------------------------

The signed-off circuit was run again at more crossings of process, passives, supply and temperature, and CI's
processor time was read from its log (B1 to B5). The plan's bypass and power-down modes and its run-time budget
were then reviewed by reading and hand arithmetic (M1 to M6). Figures below come from `signoff sim` runs of one
bench at one corner on the circuit that carries this table, unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At ss, 1.08 V, 85 C with low-R passives the search held code 31, the end of its range, with I1 at 8.0 mA.
     - serious
     - The cause was the replica's tail M_T in deep triode, whose current stopped rising with the code, so the
       tail and its diode are four times wider. The trim law is now I1 = I_unit·(24 + code) with a 1.2 uA
       unit. `make trim-range` holds codes 7 to 23 over the 40 combinations (Crossings).
     - `make trim-range`; row code_range_ss_hot_low_r in the crossings configuration; row code_range
   * - B2
     - At fs, 1.08 V, -40 C with high-R passives the replica's drains fell 51 mV under the taps' midpoint at
       the top codes, and 36.5 mV at ff, 1.08 V, 85 C.
     - moderate
     - M_CM twice as wide (1920 um). The worst offset over the 40 combinations is 21.8 mV.
     - rows drain_offset, drain_offset_fs_cold_high_r and drain_offset_ff_hot_low
   * - B3
     - CI took 226 minutes of processor time, 106 minutes of wall time pinned to two cores.
     - serious
     - The trim search alters its copies in place (two loads instead of 15), replica_pair is simulated from an
       extraction with the fingers of each instance merged and its idle dummies left out, the whole bench stops
       its clock after done, and the two-tone bench runs at a fixed 12.5 ps step. CI prints each step's time
       and the processor time of the whole run.
     - the times printed by `.ci/run`; the README's run-time paragraph
   * - B4
     - The leaf schematics are label-only sheets typed out by a script.
     - moderate
     - Not yet fixed: the wired schematics are the next step of the plan.
     - not yet covered
   * - B5
     - Switching M2's gate onto vcg shares the cascode gate's 9.6 pF decoupling with vcg's 0.6 pF, and every
       exit from bypass and every wake repeats it.
     - moderate
     - Not changed. vcg dips to 0.58 V and is back within 40 mV 0.3 us after the bypass falls (modes bench
       at tt, node voltages read from a copy of its deck), well inside the exit's 2 us.
     - rows bypass_exit and wake
   * - M1
     - With vbias on in bypass M1 sits in triode with an inverted channel, and the input cannot be matched.
     - serious
     - R_G's bias end is switched to vss in bypass, no series rppd. Bypass S11 is -18.7 dB at tt and -12.4 dB
       at slow, gain 2.76 to 4.79 dB over the corners. A 1 um nMOS pass on R_G's bias end first doubled the
       return time (Design failures, "Slow return from bypass through an nMOS pass").
     - rows bypass_gain, bypass_s11, bypass_nf, bypass_exit
   * - M2
     - A 50 ohm port on the mixer gate detunes the tank, so a two-port S11 reads about -5 dB for a network
       that gives -14.5 dB on the real mixer gate.
     - serious
     - Bypass S11 from an sp analysis whose second port ends on a lone 50 ohm, the mixer model being the only
       load; the two-port run gives K.
     - row bypass_s11; row bypass_k
   * - M3
     - A reset test with pd and bypass unknown cannot pass on a correct design.
     - serious
     - The reset test drives pd and bypass in each of their four combinations, pd high across the release
       included, with clk and cmp unknown.
     - row logic_reset
   * - M4
     - With the cuts named, CI would still take about 183 minutes.
     - serious
     - Each part has a share of the 110 minutes, and CI prints each part's time.
     - the times printed by `.ci/run`
   * - M5
     - The mixer model's device on vdd would read 100 to 300 uA in power-down.
     - moderate
     - The modes bench puts the mixer model on a supply of its own.
     - rows pd_current, pd_current_tt, pd_current_ff_hot_high
   * - M6
     - pd compared against the edge that raises done can leave a runt clear that returns the code to 10000
       with done high.
     - moderate
     - pd sets a flag asynchronously, the search reads it through two stages, and done rises only if it stayed
       clear until two cycles after the last reading; done now rises 44 periods after the release.
     - the logic bench (pd at and around the done edge, pulses shorter than a period); row done

Review of the modes and run-time landing
----------------------------------------

The macro with its bypass and power-down was run on a clean clone, at more crossings, and with one pd pulse during
the search, and the stall of the whole bench at slow_cold was traced on copies of its deck (E1 to E6). The fixes
were then reviewed by reading and hand arithmetic (E7 to E10). The figures in the fix column come from
`signoff sim signoff/mulra.toml BENCH --corner CORNER --samples 0` on the circuit that carries this table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - While the core is off, the cascode node between M1 and M2 has no DC path, and under the kit's RF model
       M2 took 8,000 to 14,000 time points per 10 ns from about 0.78 V of the ramp at slow_cold. The whole bench
       never finished there, and the bypass bench took 132 to 225 s at slow_cold and never finished at ss,
       1.32 V, -40 C.
     - serious
     - M_HOLD in lna_core (1 um by 2 um, long so that it takes only 0.04 dB off the bypass gain) holds the node
       on M1's source while core_on is low, through the new port core_n. The whole bench at slow_cold finishes
       in 72 s of analysis: done 44 cycles, code 12 against 12, gm error -3.82%, 21.58 dB. The bypass
       bench's small-signal part takes about 10 s a corner and finishes at ss, 1.32 V, -40 C.
     - rows done, function, gm_error, code_range, code_error at slow_cold; the bypass benches at every corner
       and at the crossing ss_cold_high
   * - E2
     - M_REFSW, an nMOS at the reference diode's level with its gate on bias_on, starts the bias late in every
       ramp at ss, -40 C, and its drop adds to R_REF at 1.08 V.
     - moderate
     - M_REFSW is a pMOS at vref's end on bias_off. In a scratch deck of bias_trim alone in the 2 us ramp at
       slow_cold, not committed, the bias came up near 0.65 to 0.70 V of supply, where vcg had stayed near
       20 mV until 0.77 V. The whole bench
       prints bias_startup_us, 0 at all four corners, because vbias and vcg settle within 1% before the ramp
       ends with either switch (see the note under this table).
     - row bias_startup
   * - E3
     - The StrongARM's tails float while the clock is low, so after pd the first decision went against
       +5.4 mV of overdrive, and a pd of 0.3 us in the search held code 16 against 13 at tt.
     - serious
     - MEQ, a pMOS between tail_a and tail_b on clk low. The first-decision bench read 0 at tt and slow_cold
       before it and reads 1 at all four corners. The restart bench holds the trim search's code at every
       corner (13, 16, 10 and 12) with done 45 cycles after pd falls. The planted fault
       comparator_equaliser_nmos types MEQ as an nMOS.
     - rows first_decision_right, restart_code_error, restart_done; the fault on first_decision_right
   * - E4
     - The planted bypass fault reran the whole bypass bench, two-tone transient included, at every corner:
       490 of 580 s of fault time.
     - moderate
     - The two-tone transient is a bench of its own (bypass_iip3), and the fault reruns only the small-signal
       bypass bench.
     - the faults' time printed by `.ci/run`
   * - E5
     - The processor time of a CI run moved from 89 to 132 minutes between machines, unevenly between the whole
       runs and the rest.
     - moderate
     - CI prints the analysis time of a fixed reference deck (tests/cases/reference_ring.sp) before its own
       times, and the README records a CI run pinned to two cores.
     - the times printed by `.ci/run`; the README's run-time paragraph
   * - E6
     - The calibration curve showed 41 cycles where the logic takes 44, and `make all` built no layouts or
       extractions.
     - minor
     - Every curve is redrawn from the circuit that carries this table, and `make all` builds the netlists, the
       logic, both layouts and their extractions.
     - reading the curves and the Makefile
   * - E7
     - A reference switch at the diode's ground end cannot open the branch: vref would drive about 15 uA
       through R_REF, or the floating diode would turn M_CN on.
     - serious
     - Only the pMOS at vref's end (E2). The modes bench adds vref's current to the power-down current, which
       reads 0.025 uA at tt with vref's share under 1 nA.
     - rows pd_current, pd_current_tt, pd_current_ff_hot_high
   * - E8
     - Tails reset to vss while the clock is low would draw about 0.1 mA an input device in pd and after done.
     - serious
     - The tails are equalised, never pulled to vss (E3). Power after done reads 6.82 mW at tt, as before.
     - rows power, pd_current
   * - E9
     - A restart bench started from an operating point cannot tell a wrong code from a start artefact.
     - serious
     - The restart bench starts as the whole bench does, from the supply ramp with uic and the reset 0.8 us
       after it, and ends when done rises.
     - rows restart_code_error, restart_done
   * - E10
     - The cuts first named could not close the budget.
     - serious
     - No bias bench runs at the corners (start-up from the whole bench, wake from the modes bench), the restart
       bench ends at done, the tails' fault aims at the first-decision bench and the bypass fault at the
       small-signal bypass bench.
     - the 2-core CI run in the README; the run_time row on the pending list while the budget is open

Note that the row bias_startup could not tell the old reference switch from the new one in the whole bench's
2 us ramp, because both settled before the ramp ended. The late start shows in the supply at which the bias
comes up, which no row reads. The bench now ramps in 0.5 us, where vbias and vcg settle 0 to 0.006 us after the
ramp ends at the four corners. The old switch was not run in that ramp. The final values are read just before
the first strobe, while the code is still 10000, so a bias still settling at the reset's release reads past the
row's 0.8 us.
