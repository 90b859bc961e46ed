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
       and -40 C the loop reaches the end of its range (see the comparator row on the pending list).
     - row replica_monotonic at every corner
   * - S2
     - The large-signal factor c was applied upside down. The loop trips at c*(gm1/4)*delta*R_REP = delta, so
       R_REP = 4/(c*gm_target), and the error reads 100*(c*gm1*R_REP/4 - 1). The plan's forms gave a loop 15.6%
       high and a figure that read 1/c^2 for any R_REP.
     - serious
     - R_REP and gm_error_pct use the corrected forms.
     - row gm_error
