Calibration logic
=================

rtl/mulra_cal.sv runs the successive-approximation search over the 5-bit trim code and decodes the macro's modes.
A two-stage synchroniser releases the reset, the code starts at 10000, and each bit takes eight cycles: six of
waiting, one with cmp_clk high, and one after cmp has been read a full cycle after cmp_clk rose. A high cmp
clears the bit on trial. After the LSB the code is held, and three guard cycles later done rises, rep_en falls
and cmp_clk stays low.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz clock from the SoC, which may stop after done
   * - rst_n
     - input
     - asynchronous reset, active low, released through the synchroniser
   * - cmp
     - input
     - comparator decision, high when dp - dn exceeds sp - sn (gm times R_REP above one)
   * - bypass
     - input
     - asynchronous, active high, selects the bypass path
   * - pd
     - input
     - asynchronous, active high, powers the macro down
   * - code[4:0]
     - output
     - trim code of bias_trim, 10000 in reset, held after done
   * - cmp_clk
     - output
     - comparator strobe, one cycle high per bit, low from done on and while pd is high
   * - rep_en
     - output
     - replica enable, high in reset and during the search, low after done and while pd is high
   * - done
     - output
     - end of calibration, code held, half-unit leg on
   * - cal_sat
     - output
     - raised with done when the search ends at 00000 or 11111 with the comparator asking to go further
   * - core_on
     - output
     - puts M2's gate on vcg, so the core amplifies
   * - byp_on
     - output
     - switches the bypass path on
   * - bias_on
     - output
     - bias on; low powers bias_trim down

Modes
-----

The mode outputs are decoded combinationally from pd, bypass and the done register, so a mode changes within a
few gate delays and without the clock.

.. list-table::
   :header-rows: 1
   :widths: 8 10 8 10 10 10 14 30

   * - pd
     - bypass
     - done
     - core_on
     - byp_on
     - bias_on
     - rep_en, cmp_clk
     - macro
   * - 1
     - any
     - any
     - 0
     - 0
     - 0
     - low
     - powered down
   * - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - searching
     - calibrating, core off, no RF path
   * - 0
     - 1
     - 0
     - 0
     - 1
     - 1
     - searching
     - calibrating, bypass path on
   * - 0
     - 0
     - 1
     - 1
     - 0
     - 1
     - low
     - amplifying
   * - 0
     - 1
     - 1
     - 0
     - 1
     - 1
     - low
     - bypass

bypass has no effect on the search, because the replica and the comparator are apart from the RF path.

Timing of done
--------------

A reset released between two clock edges is followed by done on the 45th rising edge: two edges in the
synchroniser, 40 for the five bits and three guard cycles. Counted from the first edge that sees rst_n high, that
is 44 clock periods, against the 60 of the specification.

Power-down during the search
----------------------------

pd sets a flag asynchronously, so a pulse of any length is caught, and the flag clears on the first clock edge
with pd low. The search reads the flag only through two synchroniser stages. Whenever the synchronised flag is
high before done, the search returns to its reset state (code 10000, first bit, no strobe) and stays there. The
three guard cycles after the LSB's code update make done rise only if the synchronised flag stayed clear until two
cycles after the last comparator reading, so a pd that took the bias off before or during that reading always
restarts the search. A pd is never compared directly against the edge that raises done, so a runt pd cannot
clear part of the state while done rises.

When pd falls between two edges, the flag clears on the next edge, the synchronised flag two edges later, and the
search counts from the fourth edge. done then rises on the 46th rising edge after pd falls.

After done, pd holds code, done and cal_sat, and when pd falls the bias restarts on the held code with no new
search. rst_n low clears the code to 10000, done, cal_sat and both synchroniser stages of the flag at once. The
flag itself clears on the first clock edge with pd low, so with the clock running in reset the next search starts
as after any reset. A reset released while pd is high waits for pd to fall.

Testbench
---------

tb/mulra_cal_tb.sv runs the logic against model/mulra_sense.sv, the real-number model of the replica and
comparator. The model decides on each rising edge of cmp_clk with rep_en high and holds cmp until the next strobe.
The testbench loads the model's drain differences hierarchically and predicts each search from them. You run it,
with the reset test, by ``make logic-test`` or ``signoff sim signoff/mulra.toml logic --corner tt``, which prints
``failures``, ``unknown_outputs`` and ``worst_done_edges``.

Each search is checked for the trial codes of its last five strobes, the held code and cal_sat when done rises,
done within 60 rising edges of the later of the release and the last fall of pd, cmp_clk one cycle wide unless
reset or pd cuts it, and done, code, cal_sat, rep_en and cmp_clk unchanged over 200 cycles after done. Reset is
asserted between clock edges after every search, and the outputs must take their reset values at once and keep
them for three cycles. Throughout the run, code may never move while done is high, done may fall only with
reset, and the mode outputs, rep_en and cmp_clk are checked against the mode table 10 ps after every change of
pd, bypass, done or rst_n and at every falling clock edge. The run fails if any of the eight combinations of pd,
bypass and done was never seen.

While pd is high, and for two cycles after it falls, the testbench gives the model a comparator offset of
-1000 mV, so a decision read with the bias off keeps the bit whatever the drain difference. Most pd cases use a
profile whose correct code clears every bit, so such a decision always gives a wrong code. A pd that rises more
than 1 ns before the 43rd edge after the release (the second edge after the last reading) must restart the
search: done must then come 46 edges or more after pd falls. A later pd may let done rise, and the code at done
must be right either way.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Cases
     - Drain differences, stimulus
   * - the model's own profile, offset and seeded noise
     - as the model sets them (correct code 10)
   * - every correct code from 0 to 31
     - 4 mV a code, 2 mV under or over the step at the nearest codes, no offset or noise
   * - every code above the step, every code under it
     - the same slope, and a second pair far from the step
   * - codes 10 and 21 exactly on the step
     - a drain difference equal to the step keeps the bit
   * - comparator offset of 6 mV
     - the correct code moves from 17 to 15
   * - reset in the synchroniser, during the first strobe, after two bits, one cycle before done
     - the next search starts at 10000 and ends at another correct code
   * - a 10 ns reset pulse in the fourth bit
     - the search restarts at the end of the pulse
   * - offset 0.5 mV and seeded noise of 0.25 mV
     - correct codes 3, 16 and 27, each decision 6 sigma from the step
   * - bypass high through a search and its hold, and bypass pulsed in every cycle of one search
     - correct code 13
   * - bypass inverted in each cycle from the release to two cycles after done, for 3, 30 or 250 ns, from low
       and (every fifth cycle) from high
     - correct codes 6 to 25, and 17
   * - pd for 3, 40 or 250 ns in the middle of each cycle from the release to two cycles after done
     - correct code 0
   * - a 4 ns pd across each edge from the first to two after done
     - correct code 10
   * - 1 ns and 10 ns pd before and in the first and the last strobe, 90 ns across the last reading
     - correct codes 0, 4 and 20
   * - pd at, 1 ns before and 1 ns after each edge from the last strobe (edge 40) to one after done (edge 46),
       for 3 ns and for two cycles
     - correct code 0
   * - reset released with pd high, bypass low or high, pd falling after 12, 3 and 0 cycles
     - correct codes 7, 25 and 2
   * - pd during a search, then reset, pd high and low again in reset
     - correct code 11, no restart after the release
   * - wake on the held code: pd for 30 cycles with bypass moved, 1 to 4 ns pd pulses, then pd and bypass moved
       with the clock stopped
     - correct codes 14 and 0, held with core_on high at the end

Reset test
----------

tb/mulra_cal_reset_tb.sv runs the same sequence once for each of the four combinations of pd and bypass, which
are held at known levels throughout. It drives clk, rst_n and cmp unknown (x), then asserts reset with the clock
and cmp still unknown or floating (z), releases it with known inputs, and asserts and releases reset once more in
the search with cmp unknown. With pd high both releases happen in pd, which then falls and lets the search run
past done. Every bit of the twelve outputs is sampled four times a cycle from the first assertion of reset on,
and each unknown or floating bit counts. The count must be zero.

The test was also run on scratch copies of the logic, each with one reset value removed. Without the reset value
of done it counted 6117 unknown outputs, of phase 922, of code 567, of cal_sat 389, of trial 114 and of the
strobe register 47, and a reset synchroniser that keeps its state in reset gave 26643. cmp_sample left without a
reset value gave none, because it is written one cycle before it is first read. The pd flag and its two stages
left without their clears gave none either, because every edge of the unknown clock loads them from the known pd.
Their function is covered by the testbench.

Results
-------

``signoff sim signoff/mulra.toml logic --corner tt`` checked 239 searches and printed ``failures = 0``,
``unknown_outputs = 0`` and ``worst_done_edges = 46`` (done on the 45th edge after a release, the 46th after pd
falls), in 1.2 s.

Two planted faults in tests/faults/ must make the testbench fail. cmp_read_at_strobe.patch samples cmp on the edge
that raises cmp_clk, and core_on_in_bypass.patch decodes core_on without bypass. Applied with ``patch -p1`` to
scratch copies of the project, they gave 1200 and 2454 failures from ``bash tb/logic.sh``, with no unknown output.

Flow
----

flow/run.sh takes the logic through the stock OpenROAD flow of the ihp-sg13g2 platform in build/flow, with
flow/config.mk and flow/mulra_cal.sdc. You run it by ``make flow`` or ``signoff sim signoff/mulra.toml flow
--corner tt``. The flow repairs at the slow and fast Liberty corners together (1.08 V and 125 C, 1.32 V and
-40 C). The routed design is then timed at each corner alone, with only that corner's Liberty loaded, the
extracted parasitics of the final report and the SDC's 5% derate. The kit has one set of extraction rules, so
both corners read the same parasitics.

The SDC constrains a 10 MHz clock with 0.5 ns of setup uncertainty. cmp may arrive up to 30 ns after the clock
edge, which covers the comparator's decision after the strobe. The clocked outputs (code, cmp_clk, rep_en, done,
cal_sat) must settle within 20 ns. The path from rst_n is false, because rst_n is asserted asynchronously and
released through the synchroniser, whose output is timed as a reset on every other register. For the same reason
pd is not timed into any register: it only sets the flag, which the search reads through two stages.

The paths from bypass and pd to core_on, byp_on and bias_on carry a maximum delay of 5 ns, as does the path from
the done register's clock pin to core_on. That is a few gates and the output buffers many times over, and far
inside the 0.5 us that the bias and the bypass path take to settle. These paths have no clock, because the SoC may
stop it after done. The flow prints the least slack over the five paths from bypass and pd as
``mode_slack_slow_ns`` and ``mode_slack_fast_ns``, and fails when one of them is missing or unconstrained. The
setup slacks cover every maximum-delay check, so the path from done to core_on sets them.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Figure
     - Value
   * - Violations after detailed routing
     - 0
   * - Setup slack, slow corner (ns), done to core_on
     - 3.693
   * - Hold slack, slow corner (ns)
     - 0.293
   * - Setup slack, fast corner (ns), done to core_on
     - 4.455
   * - Hold slack, fast corner (ns), between the pd flag's synchroniser stages
     - 0.124
   * - Mode slack, slow corner (ns), pd to core_on
     - 4.456
   * - Mode slack, fast corner (ns), pd to core_on
     - 4.778
   * - Registers
     - 22
   * - Gates and inverters
     - 92
   * - Clock buffers and inverters
     - 7
   * - Buffers added by timing repair, input and output buffers included
     - 22
   * - Design area (um2), in a 100 um by 100 um core
     - 2141

The figures were printed by ``signoff sim signoff/mulra.toml flow --corner tt``, which took 68 s on two cores;
the cell counts and area come from the same run's final report (6_report.log). Among the paths of the clock
alone, the least setup slack is 68.37 ns (slow) and 69.03 ns (fast), from cmp into cmp_sample, in the same run's
build/flow/time_slow.rpt and time_fast.rpt. No latch was inferred: synthesis mapped 22 sg13g2_dfrbpq_1 registers and no latch cell.
