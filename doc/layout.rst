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

M1 is 16 instances of 4 fingers of 2 um at L = 0.13 um, in two rows of eight. Every finger has a poly contact
at both ends, and the gate bars at the top and bottom of every row are joined at both sides into one Metal2
frame. M2's four instances of 32 fingers stand in two rows of two directly above M1, which is centred under
them, and every row shares its guard ring edges with its neighbours. In every row the sources and the drains
are collected by two Metal3 straps. Metal4 trunks on a 2 um pitch then take over: above M1 they alternate
between the cascode node (M1 drains up to M2 sources) and the sources (down to a 3 um Metal5 tab), and the
output trunks stand on the source tracks and on every track beyond M1's ends, joined by a 3 um Metal4 bar
along the top edge. The tab is part of Ce's bottom plate, so Ce's src side has no strap of its own. Ce's top
plate reaches the gate frame through a 4 um TopMetal1 strap and a via staircase beside the M1 rows.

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

The cell areas are 1447.0 um² (lna_core, at most 1500) and 553.7 um² (replica_pair, at most 800). Each figure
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
from the GDS with wiring capacitance (306 fF in lna_core). The table compares them at tt with the schematic
netlists of the same commit, from ``signoff sim signoff/mulra.toml BENCH --corner tt`` and the same command
with ``--schematic`` (whole with ``--samples 0``).

=================================== =========== ===========
figure                              schematic   extracted
=================================== =========== ===========
ac.gain_db                          20.64       21.27
sparam.s11_max_db                   -30.40      -25.37
sparam.k_min                        24.76       12.65
sparam.gamma_opt                    0.074       0.086
sparam.input_resonance_ghz          2.4392      2.4144
noise.nf_db                         2.038       1.987
whole.rf_gain_db                    20.56       21.19
whole.gm_error_pct                  -9.24       -9.24
whole.code                          9           9
whole.power_mw                      6.16        6.16
whole, ngspice analysis time (s)    104.8       448.8
=================================== =========== ===========

The extracted core adds about 30 fF at its input. The core's input at 2.44 GHz (benches/core_input.sp, gate
driven near 4.5 mA, out and cas_gate on the supply) reads 808 fF and 0.78 ohm in series on the extracted
netlist against 778 fF and 0.74 ohm on the schematic, from ``signoff sim signoff/lna_core.toml core_input
--corner tt`` with and without ``--schematic``. The input resonance falls with it by 25 MHz, to 2.414 GHz,
which misses the plan's 20 MHz budget until Lg is retuned on the extracted netlist. The gain at 2.44 GHz rises
by 0.6 dB and the least Rollett K halves, and neither cause has been isolated yet. Magic extracts every finger as its own device, so the whole bench runs on 192 transistors in lna_core
instead of 20.
