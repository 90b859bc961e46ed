Drawn cells
===========

Two leaf cells are drawn: lna_core (M1, M2 and Ce) and replica_pair (the two replica sides and R_REP). Each is
typed out by a short Magic Tcl script in layout/ that places the kit's own device generators
(sg13g2::sg13_lv_nmos, cap_cmim and rppd) and paints the straps between them. The device sizes sit in a few
variables at the top of each script, so a resized core is redrawn by changing them. You build both GDS files
with::

    make layout

which writes build/gds/lna_core.gds and build/gds/replica_pair.gds. Magic writes the rppd cells without the
EXTBlock layer (111/0) that marks a poly resistor, so layout/extblock.py adds it over each resistor's poly
after Magic has finished. ``make pictures`` redraws the pictures below with KLayout.

lna_core
--------

.. image:: layout_lna_core.png

M1 is a row of four instances of 16 fingers of 2 um at L = 0.13 um. Every finger has a poly contact at both
ends, and the gate bars at the top and bottom of the row are joined at both sides into one Metal2 frame. M2's
four instances of 32 fingers stand in two rows directly above M1, sharing the guard ring edges. In every row
the sources and the drains are collected by two Metal3 straps, and Metal4 trunks over each M1 instance carry
the cascode node up to M2 (two trunks), the output up to a 3 um Metal4 bar along the top edge (two trunks), and
the sources down to a 3 um Metal5 tab (four trunks). The tab is part of Ce's bottom plate, so Ce's src side has
no strap of its own. Ce's top plate reaches the gate frame through a 4 um TopMetal1 strap and a via staircase
beside the M1 row.

replica_pair
------------

.. image:: layout_replica_pair.png

The 16 replica devices (2 fingers of 2 um each) form a four by four common-centroid array, with a dummy at
both ends of every row. Side P (gate sp, drain dn) and side N (gate sn, drain dp) alternate as follows, bottom
row first:

====== ====================
row    columns
====== ====================
1      D P N N P D
2      D N P P N D
3      D N P P N D
4      D P N N P D
====== ====================

Each dummy has its gate, source and drain shorted to its guard ring, so LVS drops it. Every row carries five
Metal3 tracks (sp, dn, tail, dp and sn) out to five Metal4 trunks beside the array. R_REP1 and R_REP2 are two
identical rppd instances stacked beside the trunks in the same orientation. Their inner heads are joined as top,
and their outer heads reach the dp and dn trunks on Metal3.

Ports
-----

Every port is a label on metal in the top cell.

============ ============================================ ========
cell         port                                         layer
============ ============================================ ========
lna_core     gate (left side of the M1 gate frame)        Metal2
lna_core     src (right end of the source tab)            Metal5
lna_core     cas_gate (left side of the M2 gate frame)    Metal2
lna_core     out (left end of the output bar)             Metal4
lna_core     vss (guard ring)                             Metal1
replica_pair sp, sn, tail, dp, dn (top of each trunk)     Metal4
replica_pair top (between the R_REP heads)                Metal3
replica_pair vss (guard ring)                             Metal1
============ ============================================ ========

Checks
------

Each drawn cell has its own configuration, signoff/lna_core.toml and signoff/replica_pair.toml, which runs the
kit's DRC deck, LVS against the netlist of cells/make_schematics.py, extraction, and one bench on the cell
alone at the four corners of the specification. You run them with::

    signoff run signoff/lna_core.toml
    signoff run signoff/replica_pair.toml

The cell benches check that the drawn cell works on its own. benches/core_cell.sp sweeps M1's gate with out
and cas_gate on the supply and prints gm at 4.5 mA. benches/pair_cell.sp drives the pair's tail with 2 mA and
prints the small-signal gain gm·R_REP for a step about the taps' common mode of 0.82 V.

============================ ======== ======== ======== ========== ============
figure                       tt       slow     fast     slow_cold  limit
============================ ======== ======== ======== ========== ============
core_cell.gm_ms              36.5     33.2     39.4     38.3       at least 30
pair_cell.pair_gain          0.892    0.912    0.870    1.051      0.75 to 1.25
============================ ======== ======== ======== ========== ============

The cell areas are 1287.7 um² (lna_core, at most 1500) and 553.7 um² (replica_pair, at most 800). Each figure
is from ``signoff sim signoff/CELL.toml BENCH --corner CORNER`` or, for the areas, ``signoff run``.

The specification also names two rules that are measured by a script of the project's own,
layout/rules.py, because they depend on distances over the whole layout. It reads the layer numbers from the
kit's layer properties and prints a count of violations for each rule:

- LU.b: every part of an N+ area outside an NWell lies within 20 um of a contacted substrate tie.
- M1.e and Mn.e: 0.22 um on Metal1 beside a line wider than 0.3 um, and 0.24 um on Metal2 to Metal5 beside a
  line wider than 0.39 um, over a parallel run above 1 um.
- M1.f and Mn.f: 0.6 um where the width and the run both pass 10 um.
- TM2.bR: 5 um on TopMetal2 beside a line wider than 5 um, over a run above 50 um.

It exits non-zero on any violation and on a file that is missing or cannot be read. ``make rules`` runs it on
both cells, and ``$PYTHON_EXE tests/test_rules.py`` runs its tests, each of which draws its own small case.

Planted layout fault
--------------------

tests/faults/replica_left_out.patch draws one side P instance of the bottom row as a dummy, which leaves side P
with seven devices and breaks the common centroid. The [[fault]] entry of signoff/replica_pair.toml rebuilds
the layouts with ``make layout`` and expects LVS to fail. LVS reports side P as W = 28 um in the layout against
32 um in the schematic.

Extracted against schematic
---------------------------

The RF benches and the whole bench simulate the extracted netlists of both drawn cells, which signoff writes
from the GDS with wiring capacitance (288 fF in lna_core). The table compares them at tt with the schematic
netlists of the same commit, from ``signoff sim signoff/mulra.toml BENCH --corner tt`` and the same command
with ``--schematic`` (whole with ``--samples 0``).

=================================== =========== ===========
figure                              schematic   extracted
=================================== =========== ===========
ac.gain_db                          20.47       21.20
sparam.s11_max_db                   -22.24      -23.82
sparam.k_min                        20.88       24.84
noise.nf_db                         2.051       1.783
whole.rf_gain_db                    20.38       21.10
whole.gm_error_pct                  -7.68       -7.68
whole.code                          9           9
whole.power_mw                      6.27        6.27
replica.c_large                     0.982       0.982
whole, ngspice analysis time (s)    89.7        468.1
=================================== =========== ===========

Magic extracts every finger as its own device, and the kit's RF model then sees 2 um fingers. The core's input
at 2.44 GHz (benches/core_input.sp, gate driven near 4.5 mA, out and cas_gate on the supply) reads 552 fF and
1.52 ohm in series on the extracted netlist against 524 fF and 2.96 ohm on the schematic, from
``signoff sim signoff/lna_core.toml core_input --corner tt`` with and without ``--schematic``. The lower gate resistance
explains most of the lower noise figure, and the added input capacitance moves the input resonance down
towards 2.44 GHz, which raises the gain there. Lg has not been retuned after extraction. The whole bench takes
about five times as long on the extracted netlists.
