Calibration logic
=================

rtl/mulra_cal.sv runs the successive-approximation search over the 5-bit trim code. A two-stage synchroniser
releases the reset, the code starts at 10000, and each bit takes eight cycles: six of waiting, one with cmp_clk
high, and one after cmp has been read a full cycle after cmp_clk rose. A high cmp clears the bit on trial. After
the LSB the code is held, cmp_clk stays low, rep_en falls and done rises.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz clock from the bench
   * - rst_n
     - input
     - asynchronous reset, active low, released through the synchroniser
   * - cmp
     - input
     - comparator decision, high when dp - dn exceeds sp - sn (gm times R_REP above one)
   * - code[4:0]
     - output
     - trim code of bias_trim, 10000 in reset, held after done
   * - cmp_clk
     - output
     - comparator strobe, one cycle high per bit, low from done on
   * - rep_en
     - output
     - replica enable, high in reset and during the search
   * - done
     - output
     - end of calibration, switches M2's gate to vcg and the half-unit leg on
   * - cal_sat
     - output
     - raised with done when the search ends at 00000 or 11111

A reset released between two clock edges is followed by done on the 42nd rising edge: two edges in the
synchroniser and 40 for the five bits. Depending on where the release falls, that is 41 to 42 clock periods.

The search keeps the largest code whose drain difference is at most the step. It never compares code 00000, so it
ends there when code 00001 was judged too high, whether the correct code is 0 or every code lies above the step.
In the same way it ends at 11111 when code 11111 was judged too low, whether the correct code is 31 or every code
lies under the step. cal_sat is therefore raised with done exactly when the held code is 00000 or 11111.

Testbench
---------

tb/mulra_cal_tb.sv runs the logic against model/mulra_sense.sv, the real-number model of the replica and
comparator. The model decides on each rising edge of cmp_clk with rep_en high and holds cmp until the next strobe.
The testbench loads the model's drain differences hierarchically and predicts each search from them. You run it,
with the reset test, by ``make logic-test`` or ``signoff sim signoff/mulra.toml logic --corner tt``, which prints
``failures`` and ``unknown_outputs``.

Each search is checked for the code judged at every strobe, the held code, done within 60 cycles of the release,
cmp_clk one cycle wide and never high after done, rep_en high until done and low after it, cal_sat, and done, code,
cal_sat, rep_en and cmp_clk unchanged over 200 cycles after done. Reset is asserted between clock edges after every
search, and the outputs must take their reset values at once and keep them for three cycles.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Cases
     - Drain differences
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

Reset test
----------

tb/mulra_cal_reset_tb.sv drives clk, rst_n and cmp unknown (x), then asserts reset with the clock and cmp still
unknown or floating (z), releases it with known inputs, runs past done, and asserts and releases reset once more
in the search. Every output bit is sampled four times a cycle from the assertion on, and each unknown or floating
bit counts. The count must be zero.

With the reset value of cal_sat removed from a scratch copy of the logic, the test counted 377 unknown outputs.
Removing the reset value of any other output register, of phase or of trial gave 47 to 615, and a synchroniser
that keeps its state in reset gave 4779. cmp_sample left without a reset value gave none, because it is written
one cycle before it is first read.

Flow
----

flow/run.sh takes the logic through the stock OpenROAD flow of the ihp-sg13g2 platform in build/flow, with
flow/config.mk and flow/mulra_cal.sdc. You run it by ``make flow`` or ``signoff sim signoff/mulra.toml flow
--corner tt``. The flow repairs at the slow and fast Liberty corners together (1.08 V and 125 C, 1.32 V and
-40 C). The routed design is then timed at each corner alone, with only that corner's Liberty loaded, the
extracted parasitics of the final report and the SDC's 5% derate. The kit has one set of extraction rules, so
both corners read the same parasitics.

The SDC constrains a 10 MHz clock with 0.5 ns of setup uncertainty. cmp may arrive up to 30 ns after the clock
edge, which covers the comparator's decision after the strobe. The outputs must settle within 20 ns. The path
from rst_n is false, because rst_n is asserted asynchronously and released through the synchroniser, whose
output is timed as a reset on every other register.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Figure
     - Value
   * - Violations after detailed routing
     - 0
   * - Setup slack, slow corner (ns)
     - 68.671
   * - Hold slack, slow corner (ns)
     - 0.292
   * - Setup slack, fast corner (ns)
     - 69.167
   * - Hold slack, fast corner (ns)
     - 0.123
   * - Registers
     - 20
   * - Gates and inverters
     - 53
   * - Clock buffers
     - 5
   * - Buffers added by timing repair
     - 14
   * - Cell area without fill (um2), in a 100 um by 100 um core
     - 1638

The figures were printed by ``signoff sim signoff/mulra.toml flow --corner tt``; the cell counts and area come
from the same run's final report. The least hold slack at the fast corner is the path between the two
synchroniser stages. The flow took about two minutes on two cores.
