Mismatch
========

The calibration trims the bias until the replica's gm times R_REP is one, so device mismatch reaches the core's
gm through every element that sits between the replica and M1 and through the comparator that judges the
replica. The locked row gm_sigma allows a sigma of 10% over 30 fixed-seed samples, and the plan budgets 6%.

Terms
-----

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Term
     - Elements
     - Seen
   * - Bias copy
     - MB (four instances of 4 um at L = 0.13 um) against M1, and the pMOS mirror that feeds MB and the replica
       tail
     - I_M1/(8 I_MB) sigma 3.0% in current
   * - Replica tail
     - M_TD against M_T, in triode at 1.08 V, and the two devices that hold M_TD's drain
     - I_M1/(2 I_tail) sigma 3.7% in current
   * - Replica pair
     - two sides of eight instances, and R_REP
     - not separated
   * - Comparator
     - both input pairs, their tails, the latch
     - trip error sigma 19% with the first input pairs, 4.7% after the fix

The first two figures come from operating points of the trim copy with the RF path at the code that the trim
search finds, over 30 samples at slow_cold, from a scratch deck of the trim search with device probes (not kept
in the project). A current error moves gm by roughly 0.6 to 0.7 of itself.

Comparator
----------

The first comparator's input pairs (32 um by 0.5 um at 10 uA a tail) ran in weak inversion at slow_cold, where
the 100 mV step switched each pair nearly fully. The trip point then followed the mismatch of the two tails about
six times over, and a comparator bench with mismatch read a trip-error sigma of 19% over 13 samples at slow_cold.
In `signoff sim signoff/mulra.toml whole --corner slow_cold`, which also runs the 30 samples of the gm_sigma
row, on the circuit of the second bias commit with one pair of tap capacitors (23 samples finished before the run
was stopped), the held code spread from 5 to 31 while the trim search on the same samples held 9 to 14, and the
gm error had a sigma of 16.2%.

The input devices are now 4 um by 4 um on tails of 20 uA. The same comparator bench read 4.7% over 10 samples at
slow_cold. That bench was a scratch copy of the comparator bench with 8 bisection steps over a sweep of 200 uA
and no decision runs, so its figures are a guide and stand in no row.

Whole circuit
-------------

With the resized comparator, `signoff sim signoff/mulra.toml whole --corner tt --samples 30` read a gm-error
sigma of 4.51% over 30 samples (mean -1.60%, from -10.1 to +7.4%), with the held code from 7 to 14. The
trim search on the same samples, which compares the differences directly, differed from the held code by up to
5 codes (0 or 1 code in 13 samples), so the comparator is still the largest term at tt. No other corner has been
run with samples since the fix.

Breakdown by block
------------------

``make mismatch-breakdown`` runs the 30 fixed-seed samples of the whole bench at tt four times, each time in a copy
of the project where every kit device outside one block carries mm_ok = 0, so that only that block's mismatch is
drawn. replica_pair is simulated from its schematic there, because its extraction is signoff's own and takes no
mm_ok. The kit's standard-cell buffers of the logic keep their mismatch in every run. On the circuit with the
cascoded trim legs it printed:

======================================== ================ ============ ============
mismatch on                              gm-error sigma   gm error     held code
======================================== ================ ============ ============
core (lna_core, lna_passives)            0.47%            -1.5 to 0.5% 13
bias (bias_trim)                         1.74%            -4.8 to 2.1% 12 to 13
replica (replica_pair, replica_bias)     2.38%            -5.4 to 4.2% 11 to 15
comparator (strongarm)                   2.63%            -5.2 to 4.2% 11 to 15
root sum of squares                      3.98%
every block (gm_sigma row, CI run)       4.32%
======================================== ================ ============ ============

The four terms give 3.98% as a root sum of squares, against 4.32% in the CI run with every block's mismatch
(held codes 10 to 17), so they are close to independent. The comparator
and the replica are the largest terms, and together they are what the search judges. Their sum is within the
plan's 6% with margin, so no block was resized after this breakdown.

